SHELL := /bin/bash
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
LAYOUTS := build/gds/integrator.gds build/gds/comparator.gds build/gds/feedback_dac.gds
MERGED := build/extracted/integrator_merged.spice
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all tools rtl model layout extraction sim test pytest signoff layout-rules pictures datasheet crossings overrange montecarlo clean

all: tools rtl model layout extraction

tools:
	@for tool in ngspice iverilog vvp signoff patch; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@test -d "$$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models" || { echo "missing kit: set PDK_ROOT to the folder that holds ihp-sg13g2"; exit 1; }
	@test -f /usr/local/lib/ngspice/ivlng.so -o -f /usr/lib/ngspice/ivlng.so -o -f /usr/lib/x86_64-linux-gnu/ngspice/ivlng.so || { echo "missing ngspice's Icarus bridge ivlng.so"; exit 1; }

rtl: build/rtl/adc_controller.vvp build/rtl/controller_bench.vvp

build/rtl/adc_controller.vvp: rtl/adc_controller.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

build/rtl/controller_bench.vvp: model/adc_model.sv rtl/adc_controller.sv rtl/controller_bench.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

model: build/model/sweep.vvp

build/model/sweep.vvp: model/adc_model.sv model/sweep.sv rtl/adc_controller.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

layout: $(LAYOUTS)

build/gds/%.gds: layout/%.py | $(PYTHON)
	@mkdir -p $(@D)
	$(PYTHON) $< $@

# magic's extraction with its parallel fingers merged, the integrator that the converter simulates
extraction: $(MERGED)

build/extracted/integrator.spice: build/gds/integrator.gds circuits/integrator.sp circuits/ota.sp circuits/bias.sp
	signoff extract signoff/integrator.toml integrator

$(MERGED): build/extracted/integrator.spice measure/merge_fingers.py | $(PYTHON)
	$(PYTHON) -m measure.merge_fingers $< $@

$(PYTHON):
	/usr/bin/python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet numpy pytest klayout psutil matplotlib

sim: all $(PYTHON)
	signoff sim signoff/adc.toml conversion --corner tt --at input_code=128

pytest: rtl model $(PYTHON)
	$(PYTHON) -m pytest tests

signoff: all $(PYTHON)
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: pytest signoff

layout-rules: layout $(PYTHON)
	$(PYTHON) -m measure.layout_rules $(LAYOUTS)

pictures: layout $(PYTHON)
	for cell in integrator comparator feedback_dac; do $(PYTHON) doc/plot_layout.py build/gds/$$cell.gds doc/$$cell-layout.png; done

# datasheet curves and the noise estimate, each from its own run in build/datasheet
OVERDRIVES := 0.001,0.002,0.005,0.01,0.02,0.05,0.1
datasheet: all $(PYTHON)
	signoff sim signoff/adc.toml model --corner tt,ss_cold,ff_hot --out build/datasheet/model
	$(PYTHON) doc/plot_curves.py transfer build/datasheet/model/spec/model doc/transfer.png
	signoff sim signoff/integrator.toml loop --corner tt,ss_cold,ff_hot --out build/datasheet/loop
	$(PYTHON) doc/plot_curves.py loop build/datasheet/loop/spec/loop doc/loop-gain.png
	signoff sim signoff/comparator.toml decision --corner tt,ss_cold,ff_hot --at overdrive=$(OVERDRIVES) --out build/datasheet/decision
	$(PYTHON) doc/plot_curves.py decision build/datasheet/decision/spec/values.csv doc/decision-time.png
	signoff sim benches/datasheet.toml noise --corner tt --out build/datasheet/noise

# short benches, the model, a mid-scale conversion, the model against the transistors at codes whose integrator
# returns near the threshold often, and the width of code 128, at the supply and temperature crossings, with the
# passives at the transistors' corner and against it, on the drawn blocks
CROSSING_BENCHES := loop gain startup comparator dac switch timing model
CROSSINGS := hot_low_supply cold_high_supply passives passives_hot_low_supply passives_cold_high_supply
hot_low_supply := --corner ss_cold,ff_hot --at vdd=1.08 --at temp=125
cold_high_supply := --corner ss_cold,ff_hot --at vdd=1.32 --at temp=-40
passives := --corner ss_passives_low,ff_passives_high
passives_hot_low_supply := --corner ss_passives_low,ff_passives_high --at vdd=1.08 --at temp=125
passives_cold_high_supply := --corner ss_passives_low,ff_passives_high --at vdd=1.32 --at temp=-40
CROSSING_CODES := 130,172
crossings: all $(PYTHON)
	-$(foreach crossing,$(CROSSINGS),signoff sim benches/crossings.toml $(CROSSING_BENCHES) $($(crossing)) --out build/crossings/$(crossing);)
	-$(foreach crossing,$(CROSSINGS),signoff sim benches/crossings.toml conversion --at input_code=128 $($(crossing)) --out build/crossings/$(crossing)_conversion &) wait
	-$(foreach crossing,$(CROSSINGS),signoff sim benches/crossings.toml agreement --at input_code=$(CROSSING_CODES) $($(crossing)) --out build/crossings/$(crossing)_agreement;)
	-$(foreach crossing,$(CROSSINGS),signoff sim benches/crossings.toml code_width $($(crossing)) --out build/crossings/$(crossing)_code_width;)
	-signoff sim benches/crossings.toml fast --corner ss_cold --at temp=125 --out build/crossings/fast_slow_hot

# a conversion beyond full scale of either sign and at once one at the centre of code 128, at each corner
overrange: all $(PYTHON)
	-signoff sim benches/overrange.toml overrange --corner tt,ss_cold,ff_hot --at overrange_sign=-1,1 --out build/overrange

# offset of 30 mismatch samples on the merged and on magic's netlist, and 10 back-to-back conversion pairs at tt
# the merge draws the kit's width and length offsets once a merged device, not once a finger
montecarlo: all $(PYTHON)
	-signoff sim signoff/adc.toml gain --corner tt --samples 30 --out build/montecarlo/offset
	-signoff sim signoff/integrator.toml gain --corner tt --samples 30 --out build/montecarlo/offset_magic
	-signoff sim signoff/adc.toml repeat --corner tt --samples 10 --out build/montecarlo/repeat
	@for run in offset offset_magic repeat; do for figure in ota_offset conversion_mismatch conversion_repeat; do \
	  awk -F, -v row=$$figure -v run=$$run '$$1 == row && $$2 ~ /sample/ { n++; s += $$3; q += $$3 * $$3; a = $$3 < 0 ? -$$3 : $$3; if (a > w) w = a } \
	    END { if (n) printf "%s, %s: %d samples, mean %.4g, sigma %.4g, worst %.4g\n", run, row, n, s / n, sqrt(q / n - (s / n) ^ 2), w }' \
	    build/montecarlo/$$run/spec/values.csv; done; done

clean:
	rm -rf build
