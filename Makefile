# ==============================================================================
# Makefile : sequencer build, pixel benches and sign-off
# ==============================================================================

SIGNOFF  ?= signoff
IVERILOG ?= iverilog
PYTHON   ?= python3
CORNER   ?= tt

comma := ,
empty :=
space := $(empty) $(empty)

CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL      := rtl/garpix_seq.sv
COSIM    := rtl/garpix_seq_cosim.sv

.PHONY: all rtl function sequencer flow test signoff layout layout-plot layout-check spread-check crossings \
        storage-range headroom leakage scurve model-spread model-range model-curve late-hit plots clean

# ------------------------------------------------------------------------------
# Main job: the whole pixel with the sequencer at one corner
# ------------------------------------------------------------------------------

all: function

rtl: build/garpix_seq_cosim.vvp

build/garpix_seq_cosim.vvp: $(RTL) $(COSIM)
	@mkdir -p build
	$(IVERILOG) -g2012 -o $@ $(COSIM) $(RTL)

function: rtl layout
	@mkdir -p build
	@status=0; $(SIGNOFF) sim signoff/garpix.toml function --corner $(CORNER) --out build/sim/function > build/function.log || status=$$?; \
	cat build/function.log; \
	grep -q "decision_2=" build/function.log || { echo "the function bench printed no decisions"; exit 1; }; \
	sed -n 's/.*decision_1=\([0-9.]*\), decision_2=\([0-9.]*\), decision_3=\([0-9.]*\), errors=\([0-9.]*\).*/hits counted: empty cycle \1, 1000 e cycle \2, empty cycle \3 (wrong decisions: \4)/p' build/function.log | head -n 1; \
	exit $$status

# ------------------------------------------------------------------------------
# Sequencer benches and flow
# ------------------------------------------------------------------------------
# The flow runs in build/flow and takes about 5 minutes on two cores.

NUM_CORES ?= 2

sequencer:
	scripts/sequencer_sim.sh tb/garpix_seq_tb.sv failures
	scripts/sequencer_sim.sh tb/garpix_seq_reset_tb.sv unknown_outputs

flow:
	NUM_CORES=$(NUM_CORES) flow/run_flow.sh

# ------------------------------------------------------------------------------
# Layout of the core
# ------------------------------------------------------------------------------
# The script reads the size of every device from circuit/ when it runs, and
# nothing else of the netlists.

KLAYOUT      ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CORE_GDS     := build/layout/garpix_core.gds

layout: $(CORE_GDS)

# The kit's PCell library writes its preprocessed modules to the temporary
# folder under fixed names, so each build gets a folder of its own to let
# builds in copies of the project run at once.

$(CORE_GDS): layout/garpix_core.py $(wildcard circuit/*.spice)
	@mkdir -p $(dir $@) build/layout/pcell_tmp
	TMPDIR=$(abspath build/layout/pcell_tmp) KLAYOUT_PATH=$(KLAYOUT_PATH) \
	  $(KLAYOUT) -zz -rd root=. -rd out=$@ -r layout/garpix_core.py

layout-plot: $(CORE_GDS) layout/plot_layout.py
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -rd gds=$(CORE_GDS) -rd png=doc/garpix_core_layout.png -r layout/plot_layout.py

# The wiring print sums the extracted Cw capacitors of each listed net.

layout-check: $(CORE_GDS)
	$(SIGNOFF) run --only drc,lvs signoff/garpix_core.toml
	$(SIGNOFF) extract signoff/garpix_core.toml
	$(PYTHON) layout/core_wiring.py build/extracted/garpix_core.spice --gds $(CORE_GDS)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: rtl
	$(PYTHON) -m unittest discover -s tests -p "test_*.py" -v
	$(MAKE) signoff

signoff: rtl layout
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "Pending rows (signoff/pending):"; cat signoff/pending; \
	exit $$status

# ------------------------------------------------------------------------------
# Longer records
# ------------------------------------------------------------------------------
# The secant of the spread bench against an 8-step bisection on five samples.

spread-check: rtl layout
	$(SIGNOFF) sim signoff/garpix.toml spread spread_search --corner $(CORNER) --samples 5 --out build/sim/spread_check > build/spread_check.log
	$(PYTHON) scripts/compare_search.py build/sim/spread_check/spec

# Each block's shortest benches at the crossings of the ranges, with gain held
# at the crossing's own supply and temperature.

CROSSINGS := ss_high_cold:1.32:0 tt_low_cold:1.08:0 ff_low_cold:1.08:0 ff_hot_low_wcs:1.08:70 ss_cold_bcs:1.08:0

crossings: rtl layout
	@mkdir -p build/crossings
	@for crossing in $(CROSSINGS); do \
	  corner=$${crossing%%:*}; rest=$${crossing#*:}; vdd=$${rest%%:*}; temp=$${rest#*:}; \
	  $(SIGNOFF) sim bench/records.toml gain --corner $$corner --at vdd=$$vdd --at temp=$$temp \
	    --out build/crossings/$$corner/gain > build/crossings/$$corner.gain.log 2>&1; \
	  $(SIGNOFF) sim bench/records.toml function testmode settle --corner $$corner \
	    --out build/crossings/$$corner/rest > build/crossings/$$corner.rest.log 2>&1; \
	  grep -h "^row" build/crossings/$$corner.gain.log build/crossings/$$corner.rest.log; \
	done
	$(SIGNOFF) sim bench/records.toml noise --corner ff_hot_low_wcs \
	  --out build/crossings/ff_hot_low_wcs/noise > build/crossings/ff_hot_low_wcs.noise.log 2>&1; \
	  grep -h "^row" build/crossings/ff_hot_low_wcs.noise.log

# Stage imbalance at storage against each stage's linear range, on 300
# mismatch samples at the highest-gain point.

storage-range: rtl layout
	@mkdir -p build
	$(SIGNOFF) sim bench/records.toml storage_range --corner ss_high_cold --samples 300 -j 3 \
	  --out build/sim/storage_range > build/storage_range.log
	@grep "^row" build/storage_range.log

# Lower-side pair VDS at storage on 30 mismatch samples at the low-supply hot
# corners.

headroom: rtl layout
	@mkdir -p build
	$(SIGNOFF) sim bench/records.toml headroom --corner ff_hot_low,ss_hot_low -j 3 \
	  --out build/sim/headroom > build/headroom.log
	@grep "^row" build/headroom.log

# Threshold shift at ff_hot under 0.1 pA and 1 pA of sensor dark current, from
# the spread bench's secant without mismatch, and the function bench at 1 pA.

LEAKAGE_CORNERS := ff_hot_0p1pa,ff_hot_1pa

leakage: rtl layout
	@mkdir -p build
	$(SIGNOFF) sim bench/records.toml spread --corner ff_hot,$(LEAKAGE_CORNERS) --samples 0 -j 3 \
	  --out build/sim/leakage_spread > build/leakage_spread.log
	$(SIGNOFF) sim bench/records.toml function --corner ff_hot_1pa \
	  --out build/sim/leakage_function > build/leakage_function.log
	$(PYTHON) scripts/leakage_shift.py --spread build/sim/leakage_spread/spec \
	  --function build/sim/leakage_function/spec --reference ff_hot --corners $(LEAKAGE_CORNERS) \
	  --function-corner ff_hot_1pa

# Hit fraction over repeated cycles at charge steps across the typical
# threshold, with a seeded charge of the noise estimate's width in each cycle.
# The centre is the spread bench's threshold without mismatch, and the model's
# curve for the same centre and width is written beside the record.

SCURVE_SIGMA  ?= 43.5
SCURVE_STEPS  ?= 9
SCURVE_CYCLES ?= 40

scurve: rtl layout
	@mkdir -p build/records
	$(SIGNOFF) sim bench/records.toml spread --corner tt --samples 0 \
	  --out build/sim/scurve_centre > build/scurve_centre.log
	$(PYTHON) scripts/scurve_pwl.py --cycles $(SCURVE_CYCLES) --out build/scurve/pulses.spice
	steps=$$($(PYTHON) scripts/scurve_table.py steps --q50 build/sim/scurve_centre/spec \
	  --sigma $(SCURVE_SIGMA) --steps $(SCURVE_STEPS)) && \
	$(SIGNOFF) sim bench/records.toml scurve --corner tt --samples 0 --at qstep_e=$$steps \
	  --at sigma_e=$(SCURVE_SIGMA) -j 3 --out build/sim/scurve > build/scurve.log
	$(PYTHON) scripts/scurve_table.py table --q50 build/sim/scurve_centre/spec --sigma $(SCURVE_SIGMA) \
	  --steps $(SCURVE_STEPS) --cycles $(SCURVE_CYCLES) --runs build/sim/scurve/spec \
	  --out build/records/scurve_tt.csv --curve build/records/scurve_tt_phi.csv

# ------------------------------------------------------------------------------
# Model records
# ------------------------------------------------------------------------------
# The model's spread over 300 latch samples at the corner of the worst spread,
# its threshold from 200 e to 3000 e at tt, and its S-curve at every corner.

MODEL_CORNERS := tt ss_cold ff_hot ff_hot_low ss_hot_low

model-spread: rtl layout
	@mkdir -p build/records
	$(SIGNOFF) sim bench/records.toml model_spread --corner ff_hot_low \
	  --out build/records/model_spread > build/records/model_spread.log
	@grep -h "^model_spread" build/records/model_spread.log

model-range: rtl layout
	@mkdir -p build/records
	$(SIGNOFF) sim bench/records.toml model_range --corner tt \
	  --out build/records/model_range > build/records/model_range.log
	@grep -h "^model_range" build/records/model_range.log

model-curve: rtl layout
	@mkdir -p build/records
	$(SIGNOFF) sim bench/records.toml model_curve --corner $(subst $(space),$(comma),$(MODEL_CORNERS)) -j 5 \
	  --out build/records/model_curve > build/records/model_curve.log
	@for corner in $(MODEL_CORNERS); do \
	  cp build/records/model_curve/spec/model_curve/$$corner/scurve.csv build/records/scurve_model_$$corner.csv; \
	done
	@grep -h "^model_curve" build/records/model_curve.log

# Threshold charge against the pulse's arrival, at the slowest corner.

late-hit: rtl layout
	@mkdir -p build/records
	$(SIGNOFF) sim bench/records.toml late_hit --corner tt,ss_cold -j 2 \
	  --out build/records/late_hit > build/records/late_hit.log
	@grep -h "^late_hit" build/records/late_hit.log

# ------------------------------------------------------------------------------
# Datasheet plots
# ------------------------------------------------------------------------------
# Gain at the four supply and temperature extremes of every corner, noise at
# 70 C, the settle waveforms at ss_cold and the model S-curve at tt, drawn
# into doc/ by scripts/plot_datasheet.py. Each run's command is kept beside its
# output for the plot's footer.

PLOT_CORNERS := tt,ss_cold,ff_hot,ff_hot_low,ss_hot_low
PLOT_gain    := $(SIGNOFF) sim signoff/garpix.toml gain --corner $(PLOT_CORNERS) --at vdd=1.08,1.32 --at temp=0,70 -j 2 --out build/plots/gain
PLOT_noise   := $(SIGNOFF) sim signoff/garpix.toml noise --corner tt --out build/plots/noise
PLOT_settle  := $(SIGNOFF) sim signoff/garpix.toml settle --corner ss_cold --out build/plots/settle

# signoff sim exits 1 on a missed row as on a failed run, and the settle row
# is missed at ss_cold. A failed run leaves its row not measured, so that and
# an exit status above 1 stop the target.
plot_bench = rm -rf build/plots/$(1); status=0; $(PLOT_$(1)) > build/plots/$(1).log 2>&1 || status=$$?; \
	grep "^row" build/plots/$(1).log; \
	if [ $$status -gt 1 ] || ! grep -q "^row " build/plots/$(1).log || grep -q "^row .*, not measured" build/plots/$(1).log; then \
	  echo "plots: the $(1) bench failed, see build/plots/$(1).log" >&2; exit 1; \
	fi; \
	echo '$(PLOT_$(1))' > build/plots/$(1)/command.txt

plots: rtl layout
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || { \
	  echo "plots: matplotlib is not installed for $(PYTHON); install it with $(PYTHON) -m pip install matplotlib" >&2; exit 1; }
	$(MAKE) model-curve layout-plot
	@mkdir -p build/plots
	@$(call plot_bench,gain)
	@$(call plot_bench,noise)
	@$(call plot_bench,settle)
	$(PYTHON) scripts/plot_datasheet.py --gain build/plots/gain --noise build/plots/noise \
	  --settle build/plots/settle --records build/records --out doc

clean:
	rm -rf build
