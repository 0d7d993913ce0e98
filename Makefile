# hostim build

XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlists layout clean test measure-test signoff channel pending plots area pictures

all: netlists cosim layout

# Netlist the leaf cells
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch | build/xschem
	@echo "netlist $<"
	@mkdir -p $(HOME)/.xschem
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; set netlist_dir $(CURDIR)/build/xschem' \
	  $(CURDIR)/$< > build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; echo "no netlist for $<"; exit 1; }

build/xschem:
	@mkdir -p $@

# Draw the unit array
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/dac_array.gds

build/layout/dac_array.gds: layout/dac_array.tcl
	@echo "layout $<"
	@mkdir -p build/layout
	@magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/magic.log 2>&1 </dev/null
	@test -s $@ || { tail -20 build/layout/magic.log; echo "no layout from $<"; exit 1; }

# Compare row and column orders of the array (about 40 s)
.PHONY: line-order
line-order:
	python3 layout/line_order.py layout/dac_array.tcl

# Regenerate the DAC array netlist; the build reads the committed file
.PHONY: array
array:
	@python3 generators/dac_array.py

clean:
	rm -rf build

include mk/rtl.mk

# Run every test and the whole sign-off
test: measure-test ctrl-test pending signoff

measure-test:
	@echo "== measurement tests"
	python3 -m pytest -q tests

# Run as many simulations as memory allows
# A deck with the extracted array and the stacked slices peaks at 4.1 million kB resident,
# so each job is given 4.3 million: five fit in 24 GB, where six left no memory free.
SIGNOFF_JOBS ?= $(shell n=$$(nproc); m=$$(awk '/MemAvailable/ {print int($$2 / 4300000)}' /proc/meminfo); j=$$(( m < n ? m : n )); echo $$(( j < 1 ? 1 : j )))

# Run the drawn array's configuration after the channel's, even when the first fails
signoff: all
	@echo "== signoff run signoff/hostim.toml on $(SIGNOFF_JOBS) cores"
	@status=0; \
	signoff run -j $(SIGNOFF_JOBS) signoff/hostim.toml || status=1; \
	echo "== signoff run signoff/hostim_array.toml on $(SIGNOFF_JOBS) cores"; \
	signoff run -j $(SIGNOFF_JOBS) signoff/hostim_array.toml || status=1; \
	exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# Run the whole channel at typical
channel: all
	signoff sim signoff/hostim.toml channel --corner tt

# Pictures of the array and of one unit cell
# KLayout runs with an offscreen Qt platform, because it cannot load fonts under -zz.
PICTURE = QT_QPA_PLATFORM=offscreen klayout -z -r layout/plot.py -rd gds=$<

pictures: doc/dac_array.png doc/unit_cell.png

doc/dac_array.png: build/layout/dac_array.gds layout/plot.py
	$(PICTURE) -rd picture=array -rd png=$@

doc/unit_cell.png: build/layout/dac_array.gds layout/plot.py
	$(PICTURE) -rd picture=cell -rd png=$@

# Datasheet plots and area from the last sign-off run
SIGNOFF_BUILD ?= build/signoff

plots:
	@python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install --quiet --disable-pip-version-check matplotlib
	python3 doc/plots.py $(SIGNOFF_BUILD) doc

area:
	python3 -m measure.area $(SIGNOFF_BUILD)
