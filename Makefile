# tolfield-readout build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := tia trim_dac inject bias demod_core sar_dac comparator
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG   := signoff/readout.toml
CONFIGS  := signoff/readout.toml signoff/sense_amp.toml

.PHONY: all build netlists rtl layout test sim flow logic check signoff pending minutes crossings picture datasheet trim-channel trim-channel-ngspice field-range channel-start sysoffset clean

all: build

build: netlists rtl layout

netlists: $(NETLISTS)

# Netlist each leaf schematic as a subcircuit
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  --rcfile $(XSCHEMRC) -o ../build/xschem -N $*.spice $*.sch >/dev/null
	@grep -qi '^\.subckt $* ' $@ || { echo "netlist of $* has no subckt line"; rm -f $@; exit 1; }

# Draw the sense amplifier's leaves in Magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/inject.mag build/layout/tia.mag build/layout/trim_dac.mag build/layout/bias.mag

build/layout/inject.mag build/layout/tia.mag build/layout/trim_dac.mag build/layout/bias.mag &: layout/sense_amp.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sense_amp.tcl </dev/null

# Picture of the drawn core for the documents
picture: layout
	tclsh tools/layout_png.tcl

# Datasheet table and curves (gnuplot) from the last sign-off run of each configuration
datasheet:
	tclsh tools/datasheet.tcl build/signoff/readout/spec/values.csv build/signoff/sense_amp/spec/values.csv "the sign-off run of both configurations (make check)"
	tclsh tools/curves.tcl build/signoff/readout/spec "the sign-off run (make check)"

# Compile the controller for d_cosim
rtl: build/rtl/readout_ctrl.vvp

build/rtl/readout_ctrl.vvp: rtl/readout_ctrl.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

test: build
	tclsh tests/run.tcl

# Convert +6.4 and -6.4 kV/m on the whole channel at typical
sim: build
	signoff sim $(CONFIG) field --corner tt

# Whole-channel cases outside CI (benches/channel_cases.toml), seven at once, each a transient of
# 168 to 311 us on the extracted core: the field from -12.8 to +12.8 kV/m and the overload both
# ways (R29), and the whole channel from a supply ramp (R30), at three corners; each prints its
# table to build/cases/SET/summary.txt
field-range: build
	tclsh tools/cases.tcl field-range

channel-start: build
	tclsh tools/cases.tcl channel-start

# The sense amplifier's systematic offset at the middle codes, at each corner over temperature
sysoffset: build
	signoff sim benches/channel_cases.toml sysoffset --corner tt,ss_cold,ff_hot --at temp=-40,27,85 \
	  --out build/cases/sysoffset

# Run the controller through the stock OpenROAD flow and print its slack and violations
flow:
	tclsh flow/flow.tcl

# Run the tester's trim through the channel on the model at typical, with two planted offsets
trim-channel:
	tclsh trim/channel.tcl model tests/cases/model_params_tt.svh 1.234e-3 -2.345e-3

# Run the same trim program on the transistors in ngspice at typical, from the schematics, outside
# CI: each reading a whole-channel transient, up to seven side by side, in two rounds where each
# trim's line through its ends crosses within a code of the true crossing; finished readings are
# kept by their deck in build/trim_channel_cache
trim-channel-ngspice: build
	TRIM_CHANNEL_CACHE=$(CURDIR)/build/trim_channel_cache signoff sim trim/channel.toml trim_channel --corner tt --schematic --out build/trim_channel_ngspice

# Run the controller and the model through the logic bench in Icarus
logic:
	tclsh benches/logic.tcl

signoff: build
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=$$?; done; exit $$status

# Run each block's shortest bench at the crossings outside CI and record them
crossings: build
	tclsh tools/crossings.tcl

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Print the pending list and each bench's minutes whatever the verdict, then pass the verdict on
# The core's configuration runs beside the channel's, on one of the 8 cores and with its output
# kept for the end: an ngspice run of the extracted sense amplifiers with the kit's mismatch models
# holds 2 to 3 GB, and 17 of them at once ended in out-of-memory kills on this machine's 24 GB
check: build test
	@mkdir -p build; status=0; \
	signoff run -j 1 signoff/sense_amp.toml > build/sense_amp_signoff.log 2>&1 & core=$$!; \
	signoff run -j 7 signoff/readout.toml || status=1; \
	wait $$core || status=1; \
	echo; cat build/sense_amp_signoff.log; \
	echo; $(MAKE) --no-print-directory minutes || status=1; \
	echo; $(MAKE) --no-print-directory pending; exit $$status

# Minutes of every bench's runs in the last sign-off of each configuration
minutes:
	tclsh tools/minutes.tcl $(CONFIGS:signoff/%.toml=build/signoff/%)

clean:
	rm -rf build
