# pawoctetlo: tests, sign-off and block benches

CONFIG := signoff/pawoctetlo.toml
ARRAY_CONFIG := signoff/lo_array.toml
SIM := signoff sim $(CONFIG)
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: check test layout layout-png signoff lo lo-untrimmed lo-off rc-trim cases trim-table \
	shifter-buffers buffer-ppf-loss tcap-sweep replica-track logic flow trim-temperature-sweep replica-read model model-sweep model-defaults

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

# Main bench at typical, 2.75 GHz, on the array drawn afresh
lo: layout
	$(SIM) lo --corner tt --at flo=2.75e9 --samples 0

lo-untrimmed: layout
	$(SIM) lo_untrimmed --corner tt --at flo=2.75e9

lo-off: layout
	$(SIM) lo_off --corner fast

rc-trim: layout
	$(SIM) rc_trim --corner slow

# Generated inputs and tables
cases:
	tclsh tests/make_cases.tcl

# the code table is measured on the drawn array
trim-table: layout
	signoff extract $(ARRAY_CONFIG) --out build/trim_table/extract_log --to build/trim_table/extract
	tclsh tcl/make_trim_table.tcl build/trim_table/extract/lo_array.spice

# every code over temperature at the resistor corners, recorded in doc/trim_temperature.md
trim-temperature-sweep: layout
	signoff extract $(ARRAY_CONFIG) --out build/trim_temperature/extract_log --to build/trim_temperature/extract
	tclsh tcl/trim_temperature_sweep.tcl build/trim_temperature/extract/lo_array.spice build/trim_temperature

# Production replica read with 1 ohm in the VSS return
replica-read: layout
	for corner in tt slow fast; do $(SIM) replica_read --corner $$corner --samples 0 || exit 1; done

# Block benches of the design review
shifter-buffers: layout
	$(SIM) shifter_buffers --corner slow
	$(SIM) shifter_buffers --corner tt

buffer-ppf-loss: layout
	$(SIM) buffer_ppf_loss --corner slow_cold

tcap-sweep: layout
	for corner in tt slow fast; do $(SIM) tcap_sweep --corner $$corner || exit 1; done

replica-track: layout
	for corner in tt slow fast; do $(SIM) replica_track --corner $$corner || exit 1; done

# Trim register: Icarus benches, then the stock OpenROAD flow
logic:
	$(SIM) logic --corner tt --samples 0
	$(SIM) logic_reset --corner tt --samples 0

flow:
	$(SIM) flow --corner tt --samples 0

# Real-number model against the transistors at typical, 2.75 GHz
model: layout
	$(SIM) model --corner tt --at flo=2.75e9

# Model over every code, 2.5 to 3.0 GHz and 1.08 to 1.32 V, typical parameters
model-sweep:
	tclsh model/sweep.tcl

# The model's defaults from block runs at tt
model-defaults: layout
	$(SIM) model_parameters --corner tt --at flo=2.75e9 --samples 0 --out build/model/typical/tt_2750
	$(SIM) model_parameters --corner tt --at flo=2.5e9 --samples 0 --out build/model/typical/tt_2500
	$(SIM) model_parameters --corner tt --at flo=3.0e9 --samples 0 --out build/model/typical/tt_3000
	$(SIM) model_parameters --corner tt --at flo=2.75e9 --at vdd=1.08 --samples 0 --out build/model/typical/tt_2750_v108
	$(SIM) model_parameters --corner tt --at flo=2.75e9 --at vdd=1.32 --samples 0 --out build/model/typical/tt_2750_v132
	tclsh model/defaults.tcl build/model/typical
