CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCKS := benches/blocks/blocks.toml
CORNERS := tt,ss_cold,ss_hot,ff_cold

.PHONY: all validate test unit-test signoff fit-k plots sweeps sweep-gilbert sweep-squarer sweep-tia sweep-divider sweep-bias sweep-offset sweep-tia-offset

all: validate

validate:
	for config in $(CONFIGS); do signoff validate $$config || exit 1; done

unit-test:
	tclsh tests/all.tcl

test: unit-test signoff

signoff:
	@echo "== open items (signoff/pending)"; cat signoff/pending
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

fit-k:
	tclsh scripts/fit_k.tcl

plots:
	tclsh scripts/plots.tcl

sweeps: sweep-gilbert sweep-squarer sweep-tia sweep-divider sweep-bias sweep-offset sweep-tia-offset

sweep-gilbert:
	tclsh scripts/sweep.tcl gilbert_linearity $(BLOCKS) gilbert_linearity --corner $(CORNERS)

sweep-squarer:
	tclsh scripts/sweep.tcl squarer_bw $(BLOCKS) squarer_bw --corner $(CORNERS)

sweep-tia:
	tclsh scripts/sweep.tcl tia_loop signoff/snr_estimator.toml tia_loop --corner $(CORNERS) --at idc=2u,100u

sweep-divider:
	tclsh scripts/sweep.tcl divider_loop signoff/snr_estimator.toml divider_loop --corner $(CORNERS) --at idc=2u,100u

sweep-bias:
	tclsh scripts/sweep.tcl bias_op $(BLOCKS) bias_op --corner $(CORNERS)

sweep-offset:
	tclsh scripts/sweep.tcl offset_transient $(BLOCKS) offset_transient --corner tt --samples 5

sweep-tia-offset:
	tclsh scripts/sweep.tcl tia_offset $(BLOCKS) tia_levels --corner tt --samples 10
