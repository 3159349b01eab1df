// Testbench of {{ top }} on its RTL, written by nested_ratio.digital.icarus from this template.
// The stimulus is the vector list {{ vectors_file }}, timed by spec.toml [sdc]: rising clock edge k at
// {{ first_edge }} + k * {{ period }} ns, row k applied {{ input_delay }} ns after edge k, the outputs printed
// {{ output_delay }} ns before edge k + 1 (one line a cycle).
`timescale 1ns/1ps
module tb;
  reg {{ clock }} = 1'b0;
{% for p in inputs %}
  reg {% if p.width > 1 %}[{{ p.width - 1 }}:0] {% endif %}{{ p.name }};
{% endfor %}
{% for p in outputs %}
  wire {% if p.width > 1 %}[{{ p.width - 1 }}:0] {% endif %}{{ p.name }};
{% endfor %}

  {{ top }} dut ({% for p in ports %}.{{ p }}({{ p }}){{ ", " if not loop.last }}{% endfor %});

  initial begin
    #{{ first_edge }};
    forever begin
      {{ clock }} = 1'b1; #{{ high }};
      {{ clock }} = 1'b0; #{{ low }};
    end
  end

  initial begin
{% for dt, row in changes %}
    #{{ dt }};{% for name, v in row %} {{ name }} = {{ v }};{% endfor %}

{% endfor %}
  end

  integer k;
  initial begin
    #{{ first_sample }};
    for (k = 0; k < {{ cycles }}; k = k + 1) begin
      $display("SAMPLE %0d{% for p in outputs %} {{ p.name }}=%b{% endfor %}", k{% for p in outputs %}, {{ p.name }}{% endfor %});
      #{{ period }};
    end
    $finish;
  end
endmodule
