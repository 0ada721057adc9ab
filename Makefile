CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCKS := benches/blocks/blocks.toml
CORNERS := tt,ss_cold,ss_hot,ff_cold
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
RUN ?= build/signoff/snr_estimator
CORE_RUN ?= build/signoff/divider_core

.PHONY: all validate test unit-test model layout layout-plot signoff fit-k fit-model plots sweeps sweep-gilbert sweep-gilbert-offset sweep-squarer sweep-tia sweep-divider sweep-divider-pm sweep-bias sweep-offset sweep-tia-offset sweep-clock-coupling pump-coupling sense-coupling chopped-coupling crossing-core signoff-extracted datasheet-table \
	noise noise-plot crossings crossing-tia crossing-squarer crossing-divider crossing-function chop-stopped chop-in-step ambient-step \
	records record-ramp record-sectors

all: layout model validate

model: build/model/snr_estimator.osdi

build/model/snr_estimator.osdi: model/snr_estimator.va
	mkdir -p build/model
	openvaf $< -o $@

validate:
	for config in $(CONFIGS); do signoff validate $$config || exit 1; done

unit-test:
	tclsh tests/all.tcl

test: unit-test signoff

layout:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/divider_core.tcl < /dev/null
	test -s build/layout/divider_core.gds

layout-plot: layout
	klayout -zz -r layout/plot.py -rd gds=build/layout/divider_core.gds -rd png=doc/plots/divider_core_layout.png \
		-rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

signoff: layout
	@echo "== open items (signoff/pending)"; cat signoff/pending
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

fit-k:
	tclsh scripts/fit_k.tcl

fit-model: model
	tclsh scripts/fit_model.tcl

# long records on the model, outside CI
RECORD_CARD := model/params/tt.inc

records: record-ramp record-sectors

record-ramp: model
	tclsh scripts/record_ramp.tcl $(RECORD_CARD)

record-sectors: model
	tclsh scripts/record_sectors.tcl $(RECORD_CARD)

plots:
	tclsh scripts/plots.tcl $(RUN)

datasheet-table:
	tclsh scripts/datasheet.tcl $(RUN) $(CORE_RUN)

sweeps: sweep-gilbert sweep-gilbert-offset sweep-squarer sweep-tia sweep-divider sweep-divider-pm sweep-bias sweep-offset sweep-tia-offset sweep-clock-coupling

sweep-gilbert:
	tclsh scripts/sweep.tcl gilbert_linearity $(BLOCKS) gilbert_linearity --corner $(CORNERS)

# G2's x-referred offset against x at Idc = 2 uA, which sets the divider loop's gain in each CHOP phase
sweep-gilbert-offset:
	tclsh scripts/sweep.tcl gilbert_x_offset $(BLOCKS) gilbert_x_offset --corner $(CORNERS) --samples 30

sweep-squarer:
	tclsh scripts/sweep.tcl squarer_bw $(BLOCKS) squarer_bw --corner $(CORNERS)

sweep-tia:
	tclsh scripts/sweep.tcl tia_loop signoff/snr_estimator.toml tia_loop --corner $(CORNERS) --at idc=2u,100u

sweep-divider:
	tclsh scripts/sweep.tcl divider_loop signoff/snr_estimator.toml divider_loop --corner $(CORNERS) --at idc=2u,100u

sweep-divider-pm:
	tclsh scripts/sweep.tcl divider_pm signoff/snr_estimator.toml divider_loop --corner $(CORNERS) --at idc=2u,5u,14u,37u,100u

sweep-bias:
	tclsh scripts/sweep.tcl bias_op $(BLOCKS) bias_op --corner $(CORNERS)

sweep-offset:
	tclsh scripts/sweep.tcl offset_transient $(BLOCKS) offset_transient --corner tt --samples 5

sweep-tia-offset:
	tclsh scripts/sweep.tcl tia_offset signoff/snr_estimator.toml tia_offset --corner $(CORNERS) --samples 30

sweep-clock-coupling:
	tclsh scripts/sweep.tcl clock_coupling $(BLOCKS) clock_coupling --corner tt,ss_hot -j 2

# the estimator on the drawn divider core: the configuration with divider_core's layout key, run
# whole outside CI, whose budget it exceeds (design notes, "Whole circuit on the redrawn core")
signoff-extracted: layout model
	tclsh scripts/extracted_config.tcl
	signoff run build/extracted/snr_estimator_extracted.toml

# the extracted core's clock-to-pump capacitances; no row uses the bench, so signoff run skips it
pump-coupling: layout
	tclsh scripts/sweep.tcl pump_coupling signoff/divider_core.toml pump_coupling --corner tt -j 2

# the ripple loop's sense nodes into the pump nodes, beside the clocks' pump coupling
sense-coupling: layout
	tclsh scripts/sweep.tcl sense_coupling signoff/divider_core.toml sense_coupling --corner tt -j 2

# the same for the chopped pairs around the four choppers
chopped-coupling: layout
	tclsh scripts/sweep.tcl chopped_coupling signoff/divider_core.toml chopped_coupling --corner tt -j 2

noise:
	tclsh scripts/sweep.tcl noise signoff/snr_estimator.toml noise --corner $(CORNERS)

noise-plot:
	tclsh scripts/noise_plot.tcl

# crossings of transistors against passives and the clock's mode changes, outside CI
CROSSINGS := benches/crossings.toml
CROSSING_CORNERS := slow_crossing,fast_crossing,fast_hot_low

crossings: crossing-tia crossing-squarer crossing-divider crossing-core crossing-function chop-stopped chop-in-step ambient-step

crossing-tia:
	tclsh scripts/sweep.tcl crossing_tia $(CROSSINGS) tia_loop --corner $(CROSSING_CORNERS) --at idc=2u,100u

crossing-squarer:
	tclsh scripts/sweep.tcl crossing_squarer $(CROSSINGS) squarer_ac --corner $(CROSSING_CORNERS)

crossing-divider:
	tclsh scripts/sweep.tcl crossing_divider_loop $(CROSSINGS) divider_loop --corner $(CROSSING_CORNERS) --at idc=2u,100u
	tclsh scripts/sweep.tcl crossing_divider_ac $(CROSSINGS) divider_ac --corner $(CROSSING_CORNERS)

# the whole estimator's loop and bandwidth on the drawn core at the crossings; the bandwidth
# also at both temperatures and supplies, as its row
crossing-core: layout
	-tclsh scripts/sweep.tcl crossing_core_loop benches/crossings_core.toml core_loop --corner $(CROSSING_CORNERS) --at idc=2u,100u
	-tclsh scripts/sweep.tcl crossing_core_ac benches/crossings_core.toml core_ac --corner $(CROSSING_CORNERS) --at temp=0,85 --at vdd=1.62,1.98

crossing-function:
	tclsh scripts/sweep.tcl crossing_function $(CROSSINGS) function --corner $(CROSSING_CORNERS)

chop-stopped:
	tclsh scripts/sweep.tcl chop_stopped $(CROSSINGS) function --corner tt --at fchop=1 --at chop_start=0,1

chop-in-step:
	tclsh scripts/sweep.tcl chop_in_step $(CROSSINGS) law_idc --corner tt --at fchop=500k

ambient-step:
	tclsh scripts/sweep.tcl ambient_step $(CROSSINGS) ambient_step --corner tt,ss_hot,ff_cold,$(CROSSING_CORNERS)
