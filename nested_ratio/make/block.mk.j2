# Flow of {{ cell }}, written by `nested build {{ cell }}`. Every step prints a one-line verdict
# with its counts and exits non-zero on a miss; a failed step leaves no finished-looking output.
CELL   := {{ cell }}
NESTED ?= nested
KIT    ?= {{ kit }}
N      := $(NESTED) --kit $(KIT)

.PHONY: all gds drc lvs pex geometry signoff sim check unmet clean
all: gds drc lvs pex geometry sim check

gds: $(CELL).gds
$(CELL).gds:
	$(N) gds $(CELL)

drc: $(CELL).gds
	$(N) drc $(CELL)

lvs: $(CELL).gds
	$(N) lvs $(CELL)

pex: pex/$(CELL).pex.spice
pex/$(CELL).pex.spice: $(CELL).gds
	$(N) pex $(CELL)

geometry: $(CELL).gds
	$(N) geometry $(CELL)

signoff: drc lvs pex geometry

# check needs the figures of sim, and sim the extracted netlist of pex: `make check` in an empty
# folder runs gds, pex, sim and check in that order; sim reruns when the extraction is newer
sim: pex sim/results.json
sim/results.json: pex/$(CELL).pex.spice
	$(N) sim $(CELL)

check: sim
	$(N) check $(CELL)

unmet:
	$(N) unmet

clean:
	rm -rf $(CELL).gds gen schematic drc lvs pex sim verdicts
