BUILD := build
CELLS := csh_core dcfa_amp bias clkgen
NETLISTS := $(CELLS:%=$(BUILD)/cells/%.spice)

csh_core_parts := cells/copier.spice cells/buffer.spice cells/switches.spice cells/csh_core.spice
dcfa_amp_parts := cells/dcfa_amp.spice
bias_parts := cells/bias.spice
clkgen_parts := cells/clkgen.spice

.PHONY: all netlists test signoff clean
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

signoff: netlists
	signoff run signoff/isocash.toml

clean:
	rm -rf $(BUILD)/cells
