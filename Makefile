# baispreadclock build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PDK := ihp-sg13g2
export PDK
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
VENV := build/venv
PY := $(VENV)/bin/python

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCHEMATICS))

.PHONY: all netlist venv pytest test loop noise signoff crossings settling-cases vco-settled cosim-smoke clean

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: netlist

# netlist leaf schematics
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist -N $*.spice $<
	@test -s $@

# python environment
venv: $(PY)

$(PY): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	@touch $(PY)

# unit tests of the measurements, model and logic
pytest: venv netlist
	PYTHONPATH=python $(PY) -m pytest tests -q

# sign-off of every configuration, then the open items
signoff: venv netlist
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

# logic in ngspice through d_cosim, with behavioural clocks
cosim-smoke: build/logic/cosim_smoke.vvp
	ngspice -b benches/logic/cosim_smoke.sp

build/logic/cosim_smoke.vvp: $(wildcard rtl/*.sv) benches/logic/spreadclock_cosim.sv
	@mkdir -p build/logic
	iverilog -g2012 -Wall -s spreadclock_cosim -o $@ $^

# closed loop at typical, with its lock transient plot
loop: venv netlist
	signoff sim signoff/baispreadclock.toml loop --corner tt
	$(PY) benches/lock_plot.py build/signoff/baispreadclock.sim.loop/spec/loop/tt doc/plots/lock_transient.png

# jitter estimate at typical, with its phase-noise plot
noise: venv netlist
	signoff sim signoff/baispreadclock.toml noise --corner tt
	$(PY) benches/noise_plot.py build/signoff/baispreadclock.sim.noise/spec/noise/tt doc/plots/phase_noise.png

# each block's shortest bench at the crossings of the ranges, outside CI
CROSSING_CORNERS := slow_cold,slow_cold_high,slow_hot,slow_hot_high,fast_cold_low,fast_cold,fast_hot,fast_hot_high,typical_wcs,typical_bcs
CROSSING_BENCHES := bias vco divider dtc pfd pump pfdcp bbpd outpath
crossings: venv netlist
	signoff sim crossings/baispreadclock_crossings.toml $(CROSSING_BENCHES) \
	  --corner $(CROSSING_CORNERS) --samples 0 --out build/crossings
	cat build/crossings/spec/table.md

# settling from the other start sign and the other word at typical, outside CI
SETTLING_CASES := settling_negative settling_low_word
settling-cases: venv netlist
	signoff sim settling/baispreadclock_settling.toml $(SETTLING_CASES) --corner tt -j 2 \
	  --out build/settling
	grep -h "^loop: settling ran\|^phase_error_ps\|^hold_\|^settling_c\|^slowest\|^step_error" \
	  build/settling/spec/*/tt/command.log

# settled VCO bench at every corner, outside CI
vco-settled: venv netlist
	signoff sim settled/baispreadclock_vco.toml vco_settled --corner tt,slow,fast -j 3 --out build/vco-settled
	cat build/vco-settled/spec/table.md

# what CI runs
test: pytest signoff

clean:
	rm -rf build
