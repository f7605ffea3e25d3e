# oshen-ladder

CONFIG := signoff/oshen_ladder.toml
RSENSE ?= 316k
CORNER ?= tt
BUILD := build

.PHONY: all netlists logic test convert signoff pending lock clean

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

# Convert one sensor at one corner on transistors
convert: logic
	signoff sim $(CONFIG) convert --corner $(CORNER) --at rsense=$(RSENSE)

signoff: logic
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

lock:
	signoff lock

clean:
	rm -rf $(BUILD)
