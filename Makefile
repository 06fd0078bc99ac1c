BUILD := build
CELLS := csh_core dcfa_amp bias clkgen
NETLISTS := $(CELLS:%=$(BUILD)/cells/%.spice)

csh_core_parts := cells/copier.spice cells/buffer.spice cells/switches.spice cells/csh_core.spice
dcfa_amp_parts := cells/dcfa_amp.spice
bias_parts := cells/bias.spice
clkgen_parts := cells/clkgen.spice

.PHONY: all netlists test signoff check pending plots gain-terms clean
all: netlists

netlists: $(NETLISTS)

# the wire estimates go in just before the block's own .ends
.SECONDEXPANSION:
$(BUILD)/cells/%.spice: $$($$*_parts) cells/%.wires
	@mkdir -p $(@D)
	awk -v wires=cells/$*.wires -v name=$* \
	  'tolower($$1) == ".ends" && $$2 == name { while ((getline line < wires) > 0) print line } { print }' \
	  $($*_parts) > $@.tmp
	grep -q '^cw_' $@.tmp
	mv $@.tmp $@

test:
	python3 -m pytest -q tests

# every configuration in signoff/, whole; the limits files are included by them
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: netlists
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending, the figures and parts not yet met or built:"
	@cat signoff/pending

check: netlists
	@status=0; $(MAKE) --no-print-directory test || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending || status=1; exit $$status

# the held gain error split into its terms, and the resistance at x, on the schematic
gain-terms: netlists
	@for corner in tt ss_hot; do for bench in gain_terms x_resistance; do \
	  signoff sim signoff/isocash.toml $$bench --corner $$corner --schematic || exit 1; done; done

# the datasheet's plots, from the last whole run (needs matplotlib)
plots:
	python3 doc/plots.py $(BUILD)/signoff/isocash/spec doc

clean:
	rm -rf $(BUILD)/cells
