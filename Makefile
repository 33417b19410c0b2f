# pawoctetlo: tests, sign-off and block benches

CONFIG := signoff/pawoctetlo.toml
ARRAY_CONFIG := signoff/lo_array.toml
SIM := signoff sim $(CONFIG)
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: check test layout layout-png signoff lo lo-untrimmed lo-off rc-trim cases trim-table \
	shifter-buffers buffer-ppf-loss tcap-sweep replica-track

# The test command of the README: Tcl tests, the layout from source, then the whole sign-off
check: test layout signoff

test:
	tclsh tests/all.tcl

# The drawn array, always redrawn from the script and the netlists
layout:
	mkdir -p build/layout
	$(KLAYOUT) -r layout/lo_array.py

layout-png: layout
	$(KLAYOUT) -r layout/plot_layout.py

signoff: layout
	signoff run $(ARRAY_CONFIG)
	signoff run $(CONFIG)

# Main bench at typical, 2.75 GHz
lo:
	$(SIM) lo --corner tt --at flo=2.75e9

lo-untrimmed:
	$(SIM) lo_untrimmed --corner tt --at flo=2.75e9

lo-off:
	$(SIM) lo_off --corner fast

rc-trim:
	$(SIM) rc_trim --corner slow

# Generated inputs and tables
cases:
	tclsh tests/make_cases.tcl

# the code table is measured on the drawn array
trim-table: layout
	signoff extract $(ARRAY_CONFIG) --out build/trim_table/extract_log --to build/trim_table/extract
	tclsh tcl/make_trim_table.tcl build/trim_table/extract/lo_array.spice

# Block benches of the design review
shifter-buffers:
	$(SIM) shifter_buffers --corner slow
	$(SIM) shifter_buffers --corner tt

buffer-ppf-loss:
	$(SIM) buffer_ppf_loss --corner slow_cold

tcap-sweep:
	for corner in tt slow fast; do $(SIM) tcap_sweep --corner $$corner || exit 1; done

replica-track:
	for corner in tt slow fast; do $(SIM) replica_track --corner $$corner || exit 1; done
