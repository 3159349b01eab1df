"""wcomp: two clocked window comparators on a res_xhigh_po ladder, with RC input filters (layout.py)."""
