#-----------------------------------------------------------------------
# Makefile   KADET library views and tests
#-----------------------------------------------------------------------

TCLSH   ?= tclsh
SIGNOFF ?= signoff
CONFIG  := signoff/kadet.toml

# kit: PDK_ROOT defaults to the folder that the README names
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

# OpenROAD-flow-scripts, where the machine keeps them
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME

.PHONY: all views unit heights pins char block simulate runs signoff study test drc install clean

all: views

# views
views:
	$(TCLSH) kadet.tcl draw all
	$(TCLSH) kadet.tcl views all

drc: views
	$(TCLSH) kadet.tcl drc all

install:
	$(TCLSH) kadet.tcl install

# Liberty, Verilog and datasheets from ngspice runs on the extracted netlists
char: views
	$(TCLSH) kadet.tcl char --corner typ,slow

# routed block, then its Icarus run on the routed netlist
block: views
	$(TCLSH) kadet.tcl block

simulate: block
	$(TCLSH) block/simulate.tcl

# tests
unit:
	$(TCLSH) tests/all.tcl

heights: views
	$(TCLSH) kadet.tcl heights

pins: views
	$(TCLSH) kadet.tcl pins

signoff: views char block
	$(SIGNOFF) run $(CONFIG)

# figures of char and of the whole sign-off run against second simulations
runs: char block signoff
	$(TCLSH) tests/all.tcl tests/runs

# comparison table from the whole sign-off run
study: signoff
	$(TCLSH) kadet.tcl study

test: unit heights pins char block simulate signoff runs study

clean:
	rm -rf build
