# oshen-ladder

CONFIG := signoff/oshen_ladder.toml
RSENSE ?= 316k
CORNER ?= tt
BUILD := build

.PHONY: all netlists logic logic-bench test convert signoff pending lock clean layout extract layout-plot crossings sweep flow flow-plot slow-clock fine fine-repeat
.SECONDARY:

all: logic test

# Regenerate the string netlists
netlists:
	python3 circuits/gen/strings.py

# Compile the range-select logic as the channel benches do
logic: $(BUILD)/rtl/ladder_sar.vvp

$(BUILD)/rtl/ladder_sar.vvp: rtl/ladder_sar.sv benches/lib/ladder_sar_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s ladder_sar_cosim -o $@ $^

test: logic
	python3 tests/run.py

# Run the logic testbench and reset test in Icarus
logic-bench:
	SIGNOFF_DIR=$(BUILD)/logic_bench python3 benches/logic.py bench
	SIGNOFF_DIR=$(BUILD)/logic_bench python3 benches/logic.py reset

# Run the logic through the stock flow and plot the routed block
flow:
	python3 flow/flow.py $(BUILD)/flow

flow-plot:
	$(PYTHON_EXE) doc/plot_layout.py $(BUILD)/flow/orfs/results/sky130hd/ladder_sar/base/6_final.gds doc/logic_layout.png 700 700

# Convert one sensor at one corner on transistors
convert: logic extract
	signoff sim $(CONFIG) convert --corner $(CORNER) --at rsense=$(RSENSE)

# Draw the blocks that have a layout script, and plot them
# Magic ends a batch script that fails with status 0, so each GDS is removed first and checked after.
PYTHON_EXE ?= python3
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := $(filter-out extract,$(basename $(notdir $(wildcard layout/*.tcl))))

layout: $(DRAWN:%=layout-%)

layout-%: layout/%.tcl
	mkdir -p $(BUILD)/layout
	rm -f $(BUILD)/layout/$*.gds
	$(MAGIC) layout/$*.tcl </dev/null
	test -s $(BUILD)/layout/$*.gds

# Merged extraction of each drawn block for the channel benches
# Magic writes a merged unit count as M, which multiplies but shares one mismatch draw. The kit
# scales its draw by sqrt(mult), so mult is set to the same count, as in circuits/idac.sp.
extract: $(DRAWN:%=extract-%)

extract-%: layout-%
	rm -f $(BUILD)/layout/$*_flat.spice $(BUILD)/layout/$*_merged.spice
	CELL=$* $(MAGIC) layout/extract.tcl </dev/null
	test -s $(BUILD)/layout/$*_flat.spice
	python3 layout/merged_netlist.py $* circuits/$*.sp $(BUILD)/layout/$*_flat.spice $(BUILD)/layout/$*_merged.spice

# Plot sizes in pixels
PLOT_idac := 1200 920
PLOT_refarray := 640 900
PLOT_comparator := 500 1200

layout-plot: $(DRAWN:%=plot-%)

plot-%: layout-%
	$(PYTHON_EXE) doc/plot_layout.py $(BUILD)/layout/$*.gds doc/$*_layout.png $(or $(PLOT_$*),1200 900)

signoff: logic extract
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

# Run the block benches at the crossed corners, outside CI
crossings: logic extract
	signoff run crossings/crossings.toml -j 6 --out $(BUILD)/crossings

# Sweep the model from 100 ohm to 1 Gohm at each corner and join the tables
SWEEP_CORNERS := tt slow fast

# signoff sim also ends with an error when the row misses, and a miss must still be recorded.
# A run that failed leaves no sweep.csv, and sweep_table.py stops on that.
sweep: extract
	rm -rf $(BUILD)/sweep
	for corner in $(SWEEP_CORNERS); do \
	  signoff sim $(CONFIG) model_sweep --corner $$corner --out $(BUILD)/sweep/$$corner \
	    || echo "model_sweep at $$corner failed or missed its row, see $(BUILD)/sweep/$$corner"; \
	done
	python3 benches/sweep_table.py $(BUILD)/sweep $(SWEEP_CORNERS)

# Convert two high sensors at slow against a four times slower clock, outside CI
slow-clock: logic extract
	signoff sim $(CONFIG) slow_clock --corner slow --at rsense=31.6Meg,112.5Meg --out $(BUILD)/slow_clock -j 2

# Convert the fine-mode points that CI leaves out, at every corner; a miss is recorded, not stopped on
FINE_POINTS := 20,1k,3.16k,10k,31.6k,100k,316k,1Meg,3.16Meg,10Meg,15.3Meg,31.6Meg,112.5Meg

fine: logic extract
	signoff sim $(CONFIG) fine --corner tt,slow,fast --at rsense=$(FINE_POINTS) -j 8 --out $(BUILD)/fine \
	  || echo "a fine-mode point failed or missed its row, see $(BUILD)/fine"
	cat $(BUILD)/fine/spec/table.md

# Repeat one fine-mode conversion with three step limits, to check the fine-mode tolerances
fine-repeat: logic extract
	signoff sim $(CONFIG) fine_repeat --corner tt,slow,fast --at rsense=$(RSENSE) -j 3 --out $(BUILD)/fine_repeat

pending:
	@cat signoff/pending

lock:
	signoff lock

clean:
	rm -rf $(BUILD)
