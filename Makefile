BUILD := build
CELLS := csh_core dcfa_amp bias clkgen
NETLISTS := $(CELLS:%=$(BUILD)/cells/%.spice)

csh_core_parts := cells/copier.spice cells/buffer.spice cells/switches.spice cells/csh_core.spice
dcfa_amp_parts := cells/dcfa_amp.spice
bias_parts := cells/bias.spice
clkgen_parts := cells/clkgen.spice

.PHONY: all netlists layout extracted picture rules test signoff check pending plots plots-sweeps clean
.PHONY: loop-probe review review-n1 review-cmfb review-step review-headroom review-reset review-noise crossings
.PHONY: gain-terms datasheet

.PHONY: gain-terms model
all: netlists layout extracted

BENCH_PARTS := $(addprefix $(BUILD)/benches/,csh_core_probe.spice clock_wires.spice core_devices.spice)

netlists: $(NETLISTS) $(BENCH_PARTS)

# the wire estimates go in just before the block's own .ends
.SECONDEXPANSION:
$(BUILD)/cells/%.spice: $$($$*_parts) cells/%.wires
	@mkdir -p $(@D)
	awk -v wires=cells/$*.wires -v name=$* \
	  'tolower($$1) == ".ends" && $$2 == name { while ((getline line < wires) > 0) print line } { print }' \
	  $($*_parts) > $@.tmp
	grep -q '^cw_' $@.tmp
	mv $@.tmp $@

# the drawn blocks, one script each on the shared drawing module; the kit's PCells come from its
# own python folder
PYTHON_EXE ?= python3
DRAWN := csh_core dcfa_amp bias clkgen
GDS := $(DRAWN:%=$(BUILD)/layout/%.gds)
PEX := $(DRAWN:%=$(BUILD)/layout/%.pex.spice)

layout: $(GDS)

$(BUILD)/layout/%.gds: layout/%.py layout/block.py $$($$*_parts)
	$(PYTHON_EXE) layout/$*.py $@ cells

# magic's extraction, through signoff, with the fingers of each device merged into one instance.
# signoff extract refuses a configuration whose own extractions are still missing, so it reads a
# copy without those keys, one copy for each block so that they may run side by side
extracted: $(PEX)

$(BUILD)/layout/%.pex.spice: $(BUILD)/layout/%.gds layout/merge_fingers.py signoff/isocash_core.toml | $(GDS)
	@mkdir -p $(@D)
	grep -v '^extracted = ' signoff/isocash_core.toml > $(BUILD)/layout/magic_$*.toml
	signoff extract $(BUILD)/layout/magic_$*.toml $*
	python3 layout/merge_fingers.py $(BUILD)/extracted/$*.spice $@

# doc/layout_BLOCK.png, committed, drawn from each GDS by layout/picture.py
picture: $(GDS)
	@for block in $(DRAWN); do \
	  klayout -zz -r layout/picture.py -rd gds=$(BUILD)/layout/$$block.gds -rd png=doc/layout_$$block.png \
	    -rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp || exit 1; done

# the project's own measurement of LU.b and the wide-metal spacing on every drawn block
rules: $(GDS)
	@for gds in $(GDS); do python3 layout/rules.py $$gds || exit 1; done

# the centroid of every matched group of each drawn block, from the device name on each unit
.PHONY: centroids
centroids: $(GDS)
	@status=0; for block in $(DRAWN); do \
	  python3 layout/centroids.py $$block $(BUILD)/layout/$$block.gds || status=1; done; exit $$status

# the mirrored couplings to dip and din and to va and vb in the extracted core (README, layout),
# and the totals of dip and din and of dop and don, which must lie within 1%
.PHONY: coupling
coupling: $(BUILD)/layout/csh_core.pex.spice
	python3 layout/coupling.py $<

# the core with the switches cut off x, for the loop-gain probe between x and s1. its parts
# come along, because a deck that does not instantiate csh_core is not given them
$(BUILD)/benches/csh_core_probe.spice: $(BUILD)/cells/csh_core.spice
	@mkdir -p $(@D)
	awk '/^\.subckt csh_core( |$$)/ { inside = 1; $$2 = "csh_core_probe sf sr" } \
	  inside && $$1 == "xswitches" { for (i = 2; i <= NF; i++) \
	    if ($$i == "xf") { $$i = "sf"; cut++ } else if ($$i == "xr") { $$i = "sr"; cut++ } } \
	  inside && tolower($$1) == ".ends" { $$2 = "csh_core_probe"; inside = 0 } \
	  { print } \
	  END { if (cut != 2) { print "csh_core_probe: x is not cut at the switches" > "/dev/stderr"; exit 1 } }' \
	  $< > $@.tmp
	mv $@.tmp $@

# the column's wires on the phase lines, for the clock generator's own benches
$(BUILD)/benches/clock_wires.spice: cells/isocash.spice
	@mkdir -p $(@D)
	awk '$$1 ~ /^cw_phi_/ && $$3 == "vss" { $$3 = "0"; print; count++ } \
	  END { if (count == 0) { print "clock_wires: no phase wires in isocash" > "/dev/stderr"; exit 1 } }' \
	  $< > $@.tmp
	mv $@.tmp $@

# vds and vdsat of every transistor of the copier and the buffer, for the headroom bench.
# the switches work in triode and are left out
$(BUILD)/benches/core_devices.spice: $(BUILD)/cells/csh_core.spice
	@mkdir -p $(@D)
	awk 'FNR == NR { if ($$1 == ".subckt") name = $$2; \
	    else if (name == "csh_core" && ($$NF == "csh_copier" || $$NF == "csh_buffer")) part[$$NF] = $$1; next } \
	  $$1 == ".subckt" { inside = ($$2 in part) ? part[$$2] : ""; next } \
	  inside != "" && $$1 ~ /^x/ && $$6 ~ /^sg13_hv_[np]mos$$/ { \
	    device = "@n.xdut.xcore." inside "." $$1 ".n" $$6; \
	    print ".save " device "[vds] " device "[vdss]"; count++ } \
	  END { if (count == 0) { print "core_devices: no transistors found" > "/dev/stderr"; exit 1 } }' \
	  $< $< > $@.tmp
	mv $@.tmp $@

test:
	python3 -m pytest -q tests

# every configuration in signoff/, whole; the limits files are included by them
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# the configurations run side by side, each into its own log, which are printed when all are done.
# each analog one holds four runs of one bench and signoff runs two of them at a time whatever -j says.
# the whole circuit takes half as many jobs again as there are cores: after its rows signoff runs
# its three planted faults side by side with a third of the jobs each; with 8 jobs, two each, the
# fault that reruns the pedestal at four corners took 5 minutes while most cores stood idle
CORES := $(shell nproc)
JOBS := $(shell echo $$(( $(CORES) * 3 / 2 )))

signoff: netlists layout extracted
	@status=0; pids=; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  case $$name in isocash) jobs=$(JOBS) ;; *) jobs=1 ;; esac; \
	  signoff run -j $$jobs $$config > $(BUILD)/$$name.signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat $(BUILD)/$$(basename $$config .toml).signoff.log; done; \
	exit $$status

pending:
	@echo "signoff/pending, the figures and parts not yet met or built:"
	@cat signoff/pending

# the tests run beside the sign-off, into their own log, which is printed when both are done
check: netlists layout extracted
	@status=0; mkdir -p $(BUILD); \
	$(MAKE) --no-print-directory test > $(BUILD)/test.log 2>&1 & tests=$$!; \
	$(MAKE) --no-print-directory rules || status=1; \
	$(MAKE) --no-print-directory centroids || status=1; \
	$(MAKE) --no-print-directory coupling || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	wait $$tests || status=1; cat $(BUILD)/test.log; \
	$(MAKE) --no-print-directory pending || status=1; exit $$status

# the held gain error split into its terms, and the resistance at x, on the schematic
gain-terms: netlists
	@for corner in tt ss_hot; do for bench in gain_terms x_resistance; do \
	  signoff sim signoff/isocash.toml $$bench --corner $$corner --schematic || exit 1; done; done

# the sample loop's gain by double injection, beside the clocked loop_sample bench
PROBE_CORNERS ?= tt,ss_hot
loop-probe: netlists
	signoff sim signoff/isocash.toml loop_probe --corner $(PROBE_CORNERS) --schematic -j 2 \
	  --out $(BUILD)/signoff/loop_probe

# checks of the design review that no row holds; each run leaves its figures in its folder
SIM := signoff sim signoff/isocash.toml

review: review-n1 review-cmfb review-step review-headroom review-reset review-noise

review-n1: netlists
	$(SIM) n1_step --corner tt --schematic --out $(BUILD)/signoff/n1_step

review-cmfb: netlists extracted
	$(SIM) cmfb_follow --corner ss_cold,ff_cold,tt,ss_hot -j 2 --out $(BUILD)/signoff/cmfb_follow

review-step: netlists extracted
	$(SIM) step_lead --corner ss_hot --at lead=180n,160n -j 2 --out $(BUILD)/signoff/step_lead

review-headroom: netlists
	$(SIM) headroom --corner ss_hot,ss_cold --schematic -j 2 --out $(BUILD)/signoff/headroom

review-reset: netlists extracted
	$(SIM) reset_window --corner tt,ss_hot,ss_cold,ff_cold -j 2 --out $(BUILD)/signoff/reset_window

# the seeded transient against the frozen noise estimate, at the corner of the dynamic range row,
# with wideband steps and with slow ones that the correction for dip decides
review-noise: netlists
	$(SIM) noise_check --corner ss_hot --schematic --at noise_step=2.003n,20.03n -j 2 \
	  --out $(BUILD)/signoff/noise_check

# each block's shortest bench at the crossings of the ranges, outside the locked corners
CROSSINGS := slow_cold,fast_hot_low,ss_bcs,ff_wcs,sf,fs

crossings: netlists extracted
	signoff sim benches/crossings.toml step loop_dcfa loop_dcfa_cm bias_op clock_gaps \
	  --corner $(CROSSINGS) -j 2 --out $(BUILD)/signoff/crossings

# the datasheet's table of figures, from the spec folders of a whole run, which RUN names
datasheet:
	@test -n "$(RUN)" || { echo "datasheet: name the run, make datasheet RUN='...'" >&2; exit 1; }
	python3 doc/datasheet.py $(BUILD)/signoff "$(RUN)"

# the datasheet's plots, from the last whole run (needs matplotlib)
plots:
	python3 doc/plots.py $(BUILD)/signoff/isocash/spec doc

# the supply-rejection and converter-load curves, after review-ripple and review-converter
plots-sweeps:
	python3 doc/plots.py --sweeps $(BUILD)/signoff doc

clean:
	rm -rf $(BUILD)/cells $(BUILD)/layout

# clock logic: the testbench and reset test in icarus, the stock flow, and the edge comparison
# of the transistor clock generator with the rtl
.PHONY: logic flow logic-edges

logic:
	$(SIM) logic --out $(BUILD)/signoff/logic

flow:
	$(SIM) flow -j 1 --out $(BUILD)/signoff/flow

logic-edges: netlists extracted
	$(SIM) logic_edges --corner tt --out $(BUILD)/signoff/logic_edges

# analysis runs for the datasheet, outside CI; each run leaves its figures in its folder
.PHONY: review-dcfa review-supply review-release review-gaps

# the whole circuit with the core's phi_az port tied to vdd, so S4A and S4B stay closed. the
# clock generator and its phi_az net are left as they are
$(BUILD)/benches/isocash_az_closed.spice: cells/isocash.spice
	@mkdir -p $(@D)
	awk '$$1 == ".subckt" && $$2 == "isocash" { $$2 = "isocash_az_closed"; inside = 1 } \
	  inside && $$1 == "xcore" { core = 1; print; next } \
	  core && $$1 == "+" { if ($$2 == "phi_az") { $$2 = "vdd"; held++ } core = 0 } \
	  inside && tolower($$1) == ".ends" { $$2 = "isocash_az_closed"; inside = 0 } \
	  { print } \
	  END { if (held != 1) { print "isocash_az_closed: phi_az of xcore not found" > "/dev/stderr"; exit 1 } }' \
	  $< > $@.tmp
	mv $@.tmp $@

DCFA_CORNERS ?= tt,ss_hot,ss_cold,ff_cold

review-dcfa: netlists extracted $(BUILD)/benches/isocash_az_closed.spice
	$(SIM) dcfa_on dcfa_off --corner $(DCFA_CORNERS) --samples 0 -j 2 --out $(BUILD)/signoff/dcfa

review-supply: netlists extracted
	$(SIM) supply_step --corner tt,ss_hot --at input_ua=100,0 -j 2 --out $(BUILD)/signoff/supply_step

review-release: netlists extracted
	$(SIM) release --corner tt,ss_hot,ff_cold --at release=1001n -j 2 --out $(BUILD)/signoff/release

# the gaps between the phases, the drawn clock generator with the core's switches as its loads
review-gaps: netlists extracted
	$(SIM) clock_gaps --corner tt,ss_hot,ss_cold,ff_cold -j 2 --out $(BUILD)/signoff/clock_gaps

# the behavioural model against its own transistor pedestal at every corner
model: netlists extracted
	$(SIM) model --corner tt,ss_hot,ss_cold,ff_cold -j 2 --out $(BUILD)/signoff/model

# one changed value of the front end's resistance, which is a parameter of the model: its
# block bench measures it, and the model's and the transistors' slopes are printed side by side
.PHONY: model-frontend
model-frontend: netlists extracted
	$(SIM) model --corner tt --at frontend_r=1meg --out $(BUILD)/signoff/model_frontend

# the converter's input time constant, 200 ohm times its input capacitance, from 0.2 to 50 ns,
# against the pedestal spread
.PHONY: review-converter review-ripple
CONVERTER_C ?= 1p,5p,25p,50p,75p,100p,125p,150p,250p

review-converter: netlists extracted
	$(SIM) pedestal --corner tt,ss_hot --samples 0 --at converter_c=$(CONVERTER_C) -j 2 \
	  --out $(BUILD)/signoff/converter_load
	python3 benches/sweep.py $(BUILD)/signoff/converter_load/spec/pedestal converter_c spread_ua offset_ua

# the held error per volt of ripple on the ip's supply against the ripple's frequency, at tt; at
# 100 khz the eight periods of a level would cover only 0.4 of the ripple's period, so that
# point holds each level for 24
RIPPLE_FREQ ?= 300k,1.37meg,3.3meg,10.3meg

review-ripple: netlists extracted
	$(SIM) supply_ripple --corner tt --at ripple_freq=$(RIPPLE_FREQ) -j 2 --out $(BUILD)/signoff/ripple_frequency
	$(SIM) supply_ripple --corner tt --at ripple_freq=100k --at ripple_periods=24 --out $(BUILD)/signoff/ripple_low
	python3 benches/sweep.py $(BUILD)/signoff/ripple_frequency/spec/supply_ripple ripple_freq ua_per_v error_ua
	python3 benches/sweep.py $(BUILD)/signoff/ripple_low/spec/supply_ripple ripple_freq ua_per_v error_ua

# vbp, the p2 cascodes' gate, in the gap between phi_t falling and phi_h rising, whole extracted
# circuit at -200 and +200 ua
.PHONY: review-vbp review-chgtol
review-vbp: netlists extracted
	$(SIM) vbp_kick --corner tt,ss_hot,ss_cold,ff_cold -j 2 --out $(BUILD)/signoff/vbp_kick

# the decks that once stopped on too small a time step, and the pedestal, step and cm_rejection
# at ss_hot, with ngspice's chgtol at each value below. each run takes a copy of the whole
# circuit's configuration in build/ with only its options changed; every pedestal at tt runs
# the 16 fixed mismatch seeds, since signoff sim cannot run one seed alone. the script prints
# the figures side by side and fails on a stopped run or a steady figure that moved
CHGTOLS := 1e-14 5e-14 1e-13

review-chgtol: netlists extracted
	@mkdir -p $(BUILD)/chgtol; for chgtol in $(CHGTOLS); do \
	  config=$(BUILD)/chgtol/isocash_$$chgtol.toml; out=$(BUILD)/chgtol/$$chgtol; \
	  sed 's/^options = "\(.*\)chgtol=[0-9.e+-]*\(.*\)"$$/options = "\1chgtol='$$chgtol'\2"/' \
	    signoff/isocash.toml > $$config; \
	  grep -q '^options = ".*chgtol='$$chgtol'"$$' $$config || { echo "review-chgtol: no chgtol in $$config" >&2; exit 1; }; \
	  signoff sim $$config cm_rejection pedestal --corner tt -j 2 --out $$out/tt; \
	  signoff sim $$config pedestal step cm_rejection --corner ss_hot --samples 0 -j 2 --out $$out/ss_hot; \
	  signoff sim $$config thd --corner ff_cold -j 2 --out $$out/thd; \
	  signoff sim $$config release --corner ff_cold --at release=1001n -j 2 --out $$out/release; \
	done; python3 benches/chgtol_compare.py $(BUILD)/chgtol $(CHGTOLS)
