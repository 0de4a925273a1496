# behavioural loop: Verilog-A laws compiled for ngspice, and the loop model's numbers
BUILD ?= ../build/model
SOURCES := $(wildcard *.va)
OSDI := $(patsubst %.va,$(BUILD)/%.osdi,$(SOURCES))

.PHONY: all osdi numbers clean
all: osdi numbers

osdi: $(OSDI)

$(BUILD)/%.osdi: %.va
	@mkdir -p $(BUILD)
	openvaf $< -o $@

numbers:
	python3 loop.py

clean:
	rm -f $(OSDI)
