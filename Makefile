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

.PHONY: all views unit heights pins char runs signoff test drc install clean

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

# tests
unit:
	$(TCLSH) tests/all.tcl

heights: views
	$(TCLSH) kadet.tcl heights

pins: views
	$(TCLSH) kadet.tcl pins

# characterised figures against second simulations
runs: char
	$(TCLSH) tests/all.tcl tests/runs

signoff: views char
	$(SIGNOFF) run $(CONFIG)

test: unit heights pins char runs signoff

clean:
	rm -rf build
