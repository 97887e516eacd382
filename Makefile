IVERILOG ?= iverilog
PYTHON ?= python3
CONFIG = signoff/javrik.toml

.PHONY: all rtl test wake signoff clean

all: rtl

rtl: build/rtl/javrik_logic.vvp

# plain vvp image, ngspice's ivlng shim loads its own ivlng.vpi at run time
build/rtl/javrik_logic.vvp: rtl/javrik_logic.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -s javrik_logic -o $@ $<

test: rtl
	$(PYTHON) -m pytest -q tests

wake: rtl
	signoff sim $(CONFIG) wake --corner tt

signoff: rtl
	signoff run $(CONFIG)

clean:
	rm -rf build
