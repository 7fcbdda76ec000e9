# nilshape build, runs and tests

export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2
export FLOW_HOME ?= /opt/orfs/flow
export TMPDIR ?= /tmp

CONFIG := signoff/nilshape.toml
RTL := rtl/nilshape_ctrl.sv rtl/nilshape_cosim.sv

.PHONY: all setup rtl synth gds plots adc model logic flow check test pending clean crossed adc_offset \
  static_inputs power_up_order large_inputs overload end_codes sine

all: rtl synth gds

setup:
	tools/setup

# logic for d_cosim and a synthesis check
build/rtl/nilshape_ctrl.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $(RTL)

rtl: build/rtl/nilshape_ctrl.vvp

build/rtl/synth.log: rtl/nilshape_ctrl.sv
	mkdir -p build/rtl
	yosys -q -l $@ -p "read_slang rtl/nilshape_ctrl.sv; synth -top nilshape_ctrl; check -assert; stat" >/dev/null

synth: build/rtl/synth.log

# amp_core and the comparator drawn from the kit's PCells
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

build/gds/amp_core.gds: layout/amp_core.py
	$(KLAYOUT) -r layout/amp_core.py

build/gds/comparator.gds: layout/comparator.py layout/drawing.py
	$(KLAYOUT) -r layout/comparator.py

gds: build/gds/amp_core.gds build/gds/comparator.gds

# the datasheet's curves and the picture of the drawn core, from the runs of signoff run
PLOT_RUNS ?= build/signoff/nilshape

plots: setup gds
	python3 tools/plots.py $(PLOT_RUNS)

# the whole converter at typical: codes and figures
adc: setup all
	signoff sim $(CONFIG) adc --corner tt
	grep -h "^conversion" build/signoff/nilshape.sim.adc/spec/adc/tt/command.log

# the model at typical: block runs, then 50 mismatch draws of the tone
model: setup all
	signoff sim $(CONFIG) model --corner tt

# the logic bench and the stock flow
logic: setup
	signoff sim $(CONFIG) logic --corner tt

flow: setup
	signoff sim $(CONFIG) logic_flow --corner tt

# own tests: measurements, DAC units, logic
check: setup all
	python3 -m unittest discover -s tests -t . -v

# CI: every configuration in signoff/ whole and the own tests, side by side, then the open items.
# The four whole-converter runs of $(CONFIG) (adc at three corners, adc_low_end at tt) set the
# length of CI, and its other benches need the four other cores to end before them
# (doc/notes/ci_time.md), so the other configurations take two more and the own tests one for
# their first minute or two.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONFIG_JOBS ?= 8
SIDE_JOBS ?= 2

test: setup all
	@rm -rf build/test && mkdir -p build/test
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  jobs=$$([ $$config = $(CONFIG) ] && echo $(CONFIG_JOBS) || echo $(SIDE_JOBS)); \
	  ( signoff run $$config -j $$jobs > build/test/$$name.log 2>&1; echo $$? > build/test/$$name.status ) & \
	done; \
	python3 -m unittest discover -s tests -t . -v > build/test/tests.log 2>&1; echo $$? > build/test/tests.status; \
	wait; \
	status=0; \
	for name in tests $(basename $(notdir $(CONFIGS))); do \
	  echo "== $$name"; cat build/test/$$name.log; [ "$$(cat build/test/$$name.status)" = 0 ] || status=1; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# block benches at the crossed corners, with samples, outside CI
CROSSED_JOBS ?= 2

crossed: setup
	python3 tools/crossed.py --jobs $(CROSSED_JOBS)

# the whole converter at typical under mismatch, outside CI
ADC_OFFSET_JOBS ?= 3

adc_offset: setup all
	python3 tools/adc_offset.py --record build/adc_offset/run
	status=0; signoff sim tools/adc_offset.toml adc_mismatch --corner tt --samples 3 \
	  -j $(ADC_OFFSET_JOBS) --out build/adc_offset/run > build/adc_offset/sim.log 2>&1 || status=1; \
	cat build/adc_offset/sim.log; \
	python3 tools/adc_offset.py build/adc_offset/run || status=1; exit $$status

# static inputs on transistors at every corner, written to model/static_error.csv, outside CI
STATIC_INPUTS_JOBS ?= 2

static_inputs: setup all
	python3 tools/static_inputs.py --record build/static/inputs
	status=0; signoff sim tools/static_inputs.toml static_inputs --corner tt,ss_cold,ff_hot \
	  -j $(STATIC_INPUTS_JOBS) --out build/static/inputs > build/static/sim.log 2>&1 || status=1; \
	cat build/static/sim.log; \
	if [ $$status -eq 0 ]; then python3 tools/static_inputs.py build/static/inputs || status=1; \
	else echo "static_inputs: signoff sim failed, so no table was written"; fi; exit $$status

# the whole converter from a cold start, written to doc/power_up_order.md, outside CI
POWER_UP_JOBS ?= 2

power_up_order: setup all
	python3 tools/power_up.py --record build/static/power/ordered build/static/power/reference_first
	status=0; signoff sim tools/power_up.toml power_up --corner tt,ss_cold,ff_hot -j $(POWER_UP_JOBS) \
	  --out build/static/power/ordered > build/static/power/ordered.log 2>&1 || status=1; \
	signoff sim tools/power_up.toml power_up_reference_first --corner tt \
	  --out build/static/power/reference_first > build/static/power/reference_first.log 2>&1 || status=1; \
	cat build/static/power/ordered.log build/static/power/reference_first.log; \
	python3 tools/power_up.py build/static/power/ordered build/static/power/reference_first || status=1; exit $$status

# the whole converter through an overload of either sign, and of the positive sign with a return
# near full scale, written to doc/overload_recovery.md, outside CI; OVERLOAD_BEFORE may name the
# --out folder of a run made before the overload rule
# the three calls run side by side, so seven runs share the machine at the default
OVERLOAD_JOBS ?= 3
OVERLOAD_BEFORE ?=

overload: setup all
	python3 tools/overload.py --record build/overload/positive build/overload/negative build/overload/full_scale
	status=0; signoff sim tools/overload.toml overload --corner tt,ss_cold,ff_hot -j $(OVERLOAD_JOBS) \
	  --out build/overload/positive > build/overload/positive.log 2>&1 & \
	signoff sim tools/overload.toml overload_negative --corner tt \
	  --out build/overload/negative > build/overload/negative.log 2>&1 & \
	signoff sim tools/overload.toml overload_full_scale --corner tt,ss_cold,ff_hot -j $(OVERLOAD_JOBS) \
	  --out build/overload/full_scale > build/overload/full_scale.log 2>&1 & wait; \
	cat build/overload/positive.log build/overload/negative.log build/overload/full_scale.log; \
	python3 tools/overload.py build/overload/positive build/overload/negative build/overload/full_scale \
	  $(if $(OVERLOAD_BEFORE),--before $(OVERLOAD_BEFORE)) || status=1; exit $$status

clean:
	rm -rf build

# the adc bench's ramp at -450 and +450 LSB at tt and ff_hot, written to doc/large_inputs.md, outside CI
LARGE_INPUTS_JOBS ?= 2

large_inputs: setup all
	python3 tools/large_inputs.py --record build/large
	status=0; for bench in large_negative large_positive; do \
	  signoff sim tools/large_inputs.toml $$bench --corner tt,ff_hot -j $(LARGE_INPUTS_JOBS) \
	    --out build/large/$$bench > build/large/$$bench.log 2>&1 & done; wait; \
	cat build/large/large_negative.log build/large/large_positive.log; \
	python3 tools/large_inputs.py build/large || status=1; exit $$status

# the 8 LSB ramp from either end code, rising from code 0 at ss_cold and ff_hot (tt runs in CI) and
# falling from code 1055 at every corner, written to doc/end_codes.md, outside CI
END_CODES_JOBS ?= 3

end_codes: setup all
	python3 tools/end_codes.py --record build/end_codes
	status=0; signoff sim tools/end_codes.toml adc_low_end --corner ss_cold,ff_hot -j 2 \
	  --out build/end_codes/adc_low_end > build/end_codes/adc_low_end.log 2>&1 & \
	signoff sim tools/end_codes.toml adc_high_end --corner tt,ss_cold,ff_hot -j $(END_CODES_JOBS) \
	  --out build/end_codes/adc_high_end > build/end_codes/adc_high_end.log 2>&1 & wait; \
	cat build/end_codes/adc_low_end.log build/end_codes/adc_high_end.log; \
	python3 tools/end_codes.py build/end_codes || status=1; exit $$status

# the whole converter converting a -1 dBFS 25 kHz sine at tt, written to doc/sine.md, outside CI
sine: setup all
	python3 tools/sine.py --record build/sine/run
	status=0; signoff sim tools/sine.toml sine --corner tt --out build/sine/run > build/sine/sim.log 2>&1 \
	  || status=1; \
	cat build/sine/sim.log; \
	python3 tools/sine.py build/sine/run || status=1; exit $$status
