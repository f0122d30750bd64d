# Emrip build and verification

CONFIG  := signoff/emrip.toml
PYTHON  ?= python3
COSIM   := build/cosim/emrip_controller_cosim.so
RTL     := rtl/emrip_controller.sv rtl/emrip_phase_select.sv rtl/emrip_controller_cosim.sv

.PHONY: all build gds layout typ loop loop-running noise soak held-guess ledger step-mismatch function-mismatch sweep-load mapping place-window logic flow model sim test pytest signoff pending plots clean

all: build

build: $(COSIM)

# Verilate the controller into the library that d_cosim loads
$(COSIM): $(RTL)
	@echo "== building the controller co-simulation library"
	rm -rf build/cosim && mkdir -p build/cosim
	ln -s ../../rtl/emrip_controller_cosim.sv build/cosim/emrip_controller_cosim.v
	printf -- '--top-module emrip_controller_cosim\n-Wall\n' > build/cosim/verilator.args
	cd build/cosim && ngspice vlnggen -- -f verilator.args emrip_controller_cosim.v \
		../../rtl/emrip_controller.sv ../../rtl/emrip_phase_select.sv > vlnggen.log 2>&1 || { tail -40 vlnggen.log; exit 1; }
	@test -f $(COSIM) || { tail -40 build/cosim/vlnggen.log; echo "no $(COSIM)"; exit 1; }

GDS := build/gds/power_stage.gds

# Each corner's own temperature
# A row with at = {temp = ...}, such as function_ss_hot, adds its temperature to every corner that
# signoff sim is given, so the targets below pin the corner's own one.
corner_temp = $(if $(filter ss_cold,$(1)),0,$(if $(filter ff_hot,$(1)),70,27))
corner_temp_sh = case $$corner in ss_cold) echo 0;; ff_hot) echo 70;; *) echo 27;; esac

gds: $(GDS)

# Draw the power stage
$(GDS): layout/power_stage.py circuit/power_stage.spice
	@echo "== drawing the power stage"
	$(PYTHON) layout/power_stage.py

# Check the drawn power stage, extract it and run the function testbench on it
layout: build $(GDS)
	@status=0; \
	$(PYTHON) layout/magic_drc.py $(GDS) power_stage || status=1; \
	echo "== KLayout DRC and LVS"; \
	signoff run signoff/power_stage.toml --only drc,lvs || status=1; \
	echo "== extraction"; \
	signoff extract signoff/power_stage.toml power_stage || status=1; \
	echo "== function testbench at tt on the extracted power stage"; \
	signoff sim $(CONFIG) function --corner tt --at temp=27 --samples 0 || status=1; \
	exit $$status

typ: build $(GDS)
	signoff sim $(CONFIG) function --corner tt --at temp=27 --samples 0

loop: build $(GDS)
	signoff sim $(CONFIG) loop --corner tt --samples 0

# Inject into the running pump at three frequencies about its crossover
loop-running: build $(GDS)
	signoff sim $(CONFIG) loop_running --corner tt --samples 0 --at finj=5e5,1e6,2e6

# Estimate VOUT's noise with the discharge phase held, at each corner
noise: build $(GDS)
	signoff sim $(CONFIG) noise --corner tt,ss_cold,ff_hot --samples 0 -j 3

# Ramp the load from 0 to 100 uA and back over 62.5 us at tt
soak: build $(GDS)
	signoff sim $(CONFIG) soak --corner tt --samples 0

# Settle the held pump at each corner and write the loop and ota testbenches' seeds from it
held-guess: build $(GDS)
	signoff sim $(CONFIG) held_settle --samples 0 -j 3
	$(PYTHON) benches/make_held_guess.py

# Measure the supply ledger at no load and at full load, e.g. make ledger LEDGER_CORNER=tt
LEDGER_CORNER ?= ff_hot
ledger: build $(GDS)
	signoff sim $(CONFIG) ledger --corner $(LEDGER_CORNER) --samples 0 --at iload=0,1e-4

# Run the load step on the mismatch samples at both extreme corners
step-mismatch: build $(GDS)
	@status=0; for corner in ss_cold ff_hot; do \
		signoff sim $(CONFIG) step --corner $$corner --samples 10 || status=$$?; \
	done; exit $$status

# Run the function testbench on the mismatch samples at both extreme corners
function-mismatch: build $(GDS)
	@status=0; for corner in ss_cold ff_hot; do \
		temp=$$($(corner_temp_sh)); \
		signoff sim $(CONFIG) function --corner $$corner --at temp=$$temp --samples 10 \
			--out build/function-mismatch/$$corner \
			|| status=$$?; \
	done; exit $$status

# Record regulation from 1 to 100 uA at tt, and at three loads at ss_cold and ff_hot
SWEEP_TT      := 1e-6,2e-6,5e-6,1e-5,2e-5,3e-5,4e-5,5e-5,6e-5,7e-5,8e-5,9e-5,1e-4
SWEEP_CORNERS := 1e-5,5e-5,1e-4
sweep-load: build $(GDS)
	-signoff sim $(CONFIG) regulation --corner tt --at temp=27 --samples 0 --at iload=$(SWEEP_TT) \
		--out build/sweep/tt
	-for corner in ss_cold ff_hot; do \
		temp=$$($(corner_temp_sh)); \
		signoff sim $(CONFIG) regulation --corner $$corner --at temp=$$temp --samples 0 \
			--at iload=$(SWEEP_CORNERS) --out build/sweep/$$corner; \
	done
	$(PYTHON) doc/sweep_load.py build/sweep/tt build/sweep/ss_cold build/sweep/ff_hot --out doc/sweep_load.csv

# Record the drive that each load needs with the mode forced, and place the window from it
# Each group is one signoff sim, two runs at a time; a run that fails to settle is left out of the table.
MAP_LOADS := 1e-5,2e-5,4.5e-5,7.5e-5,1e-4
MAP_CROSS := ss_cold:temp=70 ff_hot:temp=0 tt:vdd=1.6:temp=0 tt:vdd=1.35:temp=70
mapping: build $(GDS)
	-signoff sim $(CONFIG) mapping --corner tt,ss_cold,ff_hot --samples 0 --at linear_forced=1 \
		--at iload=$(MAP_LOADS) -j 2 --out build/mapping/linear
	-signoff sim $(CONFIG) mapping --corner tt,ss_cold,ff_hot --samples 0 --at linear_forced=0 \
		--at iload=$(MAP_LOADS) -j 2 --out build/mapping/skip
	-for point in $(MAP_CROSS); do \
		corner=$${point%%:*}; settings=$$(echo $${point#*:} | sed 's/:/ --at /g; s/^/--at /'); \
		for forced in 1 0; do \
			signoff sim $(CONFIG) mapping --corner $$corner --samples 0 $$settings --at linear_forced=$$forced \
				--at iload=$(MAP_LOADS) -j 2 --out build/mapping/$$(echo $$point | tr ':=.' '___')_$$forced; \
		done; \
	done
	$(PYTHON) doc/drive_mapping.py build/mapping/* --out doc/drive_mapping.csv
	$(PYTHON) doc/place_window.py doc/drive_mapping.csv

place-window:
	$(PYTHON) doc/place_window.py doc/drive_mapping.csv

# Run the controller's testbenches and reset test in Icarus
logic:
	signoff sim $(CONFIG) logic --corner tt --samples 0

# Take the controller through the stock OpenROAD flow and time it at slow and fast
flow:
	signoff sim $(CONFIG) flow --corner tt --samples 0

# Characterise the blocks, run the real-number model on them and compare it with the transistors
model: build $(GDS)
	@status=0; signoff sim $(CONFIG) model --corner tt --samples 0 || status=$$?; \
	grep ' = ' build/signoff/emrip.sim.model/spec/model/tt/command.log; exit $$status

# Run one bench at one corner, e.g. make sim BENCH=step CORNER=tt
BENCH  ?= function
CORNER ?= tt
sim: build $(GDS)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --at temp=$(call corner_temp,$(CORNER)) --samples 0

pytest:
	$(PYTHON) -m pytest -q tests

CONFIGS := $(CONFIG) signoff/power_stage.toml

signoff: build $(GDS)
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=$$?; done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# Run the drawn power stage's sign-off beside the whole pump's, print the pending list whatever
# the verdicts, then pass the verdicts on
# The stage's run needs two cores at most, and run after the pump's it would add its whole
# time to the wall time.
STAGE_LOG := build/power_stage.signoff.log

test: build $(GDS) pytest
	@status=0; \
	signoff run signoff/power_stage.toml -j 2 > $(STAGE_LOG) 2>&1 & stage=$$!; \
	signoff run $(CONFIG) || status=$$?; \
	wait $$stage || status=$$?; \
	echo "== signoff run signoff/power_stage.toml"; cat $(STAGE_LOG); \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

plots: build
	$(PYTHON) doc/plots/make_plots.py

clean:
	rm -rf build
