# Snelim receive slice
CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -Werror=return-type
BUILD    := build
BIN      := $(BUILD)/bin

# model/: channel, link model and fit; measure/: waveform reading, measurements and deck writing
lib_src    := $(wildcard model/*.cpp measure/*.cpp)
lib_obj    := $(patsubst %.cpp,$(BUILD)/obj/%.o,$(lib_src))
headers    := $(wildcard model/*.hpp measure/*.hpp)
includes   := -Imodel -Imeasure
tools      := $(patsubst tools/%.cpp,$(BIN)/%,$(wildcard tools/*.cpp))
tests      := $(patsubst tests/%.cpp,$(BIN)/%,$(wildcard tests/test_*.cpp))
channel    := $(BUILD)/model/channel.spice

.PHONY: all test lane check plots eye clean
all: $(tools) $(tests) $(channel)

$(BUILD)/obj/%.o: %.cpp $(headers)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(includes) -c $< -o $@

$(BUILD)/libsnelim.a: $(lib_obj)
	@mkdir -p $(@D)
	rm -f $@ && ar rcs $@ $^

$(BIN)/%: tools/%.cpp $(BUILD)/libsnelim.a
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(includes) $< $(BUILD)/libsnelim.a -o $@

$(BIN)/test_%: tests/test_%.cpp tests/check.hpp $(BUILD)/libsnelim.a
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(includes) $< $(BUILD)/libsnelim.a -o $@

$(channel): $(BIN)/snelim_channel
	@mkdir -p $(@D)
	$(BIN)/snelim_channel --subckt $@

test: all
	@set -e; for t in $(tests); do echo "== $$t"; $$t; done
	@echo "== ladder against its own S21"; $(BIN)/snelim_channel --check --workdir $(BUILD)/channel_check

clean:
	rm -rf $(BUILD)

configs := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

lane: all
	signoff sim signoff/snelim.toml lane --corner typ

# The pending list is printed first, so that it shows whatever the sign-off run ends with.
check: all
	@$(MAKE) --no-print-directory test
	@$(MAKE) --no-print-directory rtl rtl-test
	@echo "== signoff/pending"; cat signoff/pending
	@set -e; for config in $(configs); do signoff run $$config; done

plots: all
	@mkdir -p $(BUILD)/plots doc/img
	$(BIN)/snelim_channel --table $(BUILD)/plots/channel_loss.dat
	gnuplot -e "datafile='$(BUILD)/plots/channel_loss.dat'; outfile='doc/img/channel_loss.png'" tools/plot_channel.gp

# The eye comes from the last typical lane run (make lane), which leaves its folded eye behind.
eye_data := $(BUILD)/signoff/snelim.sim.lane/spec/lane/typ/latch_eye.dat
eye: $(eye_data)
	gnuplot -e "data='$(eye_data)'; output='doc/img/eye_typ.png'" tools/plot_eye.gp

# Logic: lint, synthesis that fails on any latch, testbenches and the reset test
rtl_src := $(wildcard rtl/*.sv)
rtl_dir := $(BUILD)/rtl

.PHONY: rtl rtl-lint rtl-synth rtl-test rtl-reset
rtl: rtl-lint rtl-synth

rtl-lint:
	verilator --lint-only -Wall -Irtl --top-module snelim_logic $(rtl_src)

# An incomplete always_comb comes out of read_slang as a combinational loop and not as a latch cell,
# so the loop check of check -assert is part of the latch test.
rtl_synth_script := read_slang -I rtl --top snelim_logic $(rtl_src); synth -top snelim_logic; \
    check -assert; select -assert-none t:$$_DLATCH* t:$$*latch*; stat; write_verilog -noattr $(rtl_dir)/snelim_logic.v

# Yosys puts its temporary files under TMPDIR, so keep that path short.
rtl-synth:
	@mkdir -p $(rtl_dir)
	TMPDIR=/tmp yosys -q -l $(rtl_dir)/yosys.log -p '$(rtl_synth_script)'
	@grep -E '^ +[0-9]+ +cells$$' $(rtl_dir)/yosys.log | tail -1 | sed 's/^ */snelim_logic: /; s/$$/, no latch/'

$(rtl_dir)/pi_table: tests/rtl/pi_table.cpp $(BUILD)/libsnelim.a
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(includes) $< $(BUILD)/libsnelim.a -o $@

rtl-test: $(rtl_dir)/pi_table
	$(rtl_dir)/pi_table > $(rtl_dir)/pi_lines.hex
	sh tests/rtl/run_tests.sh $(rtl_dir)

rtl-reset:
	sh tests/rtl/reset.sh

# Logic around the link model: the Verilated rtl/ linked with the model and its harness
VERILATOR      ?= verilator
verilator_root := $(shell $(VERILATOR) --getenv VERILATOR_ROOT 2>/dev/null)
verilated      := $(BUILD)/verilated
verilated_src  := $(wildcard rtl/*.sv rtl/*.svh)
logic_lib      := $(verilated)/Vsnelim_logic__ALL.a $(verilated)/libverilated.a
harness_obj    := $(patsubst %.cpp,$(BUILD)/obj/%.o,$(wildcard harness/*.cpp))
harness_flags  := -Iharness -I$(verilated) -isystem $(verilator_root)/include -isystem $(verilator_root)/include/vltstd

$(verilated)/Vsnelim_logic.mk: $(verilated_src)
	@mkdir -p $(@D)
	$(VERILATOR) --cc -O2 --Mdir $(verilated) -Irtl --top-module snelim_logic $(filter %.sv,$(verilated_src))

# One recipe makes both libraries, so they are a grouped target; two parallel runs of it left an empty libverilated.a.
$(logic_lib) &: $(verilated)/Vsnelim_logic.mk
	$(MAKE) -C $(verilated) -f Vsnelim_logic.mk OPT_FAST=-O2

$(BUILD)/obj/harness/%.o: harness/%.cpp $(wildcard harness/*.hpp) $(headers) $(logic_lib)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(includes) $(harness_flags) -c $< -o $@

logic_tools := $(BIN)/snelim_model $(BIN)/snelim_logic_bench $(BIN)/snelim_lane
$(logic_tools): $(BIN)/%: tools/%.cpp $(harness_obj) $(BUILD)/libsnelim.a $(logic_lib)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(includes) $(harness_flags) $< $(harness_obj) $(BUILD)/libsnelim.a $(logic_lib) -pthread -o $@

model_params ?= tests/cases/link_params_typ.txt

model: all
	@mkdir -p $(BUILD)/model_run
	$(BIN)/snelim_model --params $(model_params) --out $(BUILD)/model_run

plots: model_plots
model_plots: model
	@mkdir -p doc/img
	gnuplot -e "datafile='$(BUILD)/model_run/training.dat'; outfile='doc/img/training_trace.png'" tools/plot_training.gp
	gnuplot -e "datafile='$(BUILD)/model_run/bathtub.dat'; outfile='doc/img/bathtub.png'" tools/plot_bathtub.gp
.PHONY: model model_plots

# Crossed corners, outside CI
# One ngspice run at a time. Each run leaves its log and CPU seconds in build/corners, and a missed
# row or a failed run makes the target fail once every run has been made. doc/corners.rst records them.
crossed_config  := signoff/crossed/crossed.toml
crossed_corners := typ slow_cold fast_hot_low slow_fast_passives fast_slow_passives typ_fast_passives typ_slow_passives
crossed_benches := rl chain chain_baseline clock demux

.PHONY: corners
corners: SHELL := /bin/bash
corners:
	@mkdir -p $(BUILD)/corners
	@failed=0; TIMEFORMAT='cpu_s %U'; \
	for bench in $(crossed_benches); do for corner in $(crossed_corners); do \
	  log=$(BUILD)/corners/$$bench.$$corner.log; \
	  { time signoff sim $(crossed_config) $$bench --corner $$corner > $$log 2>&1 ; } 2>> $$log || failed=1; \
	  echo "== $$bench $$corner"; grep -h "^row\|^cpu_s\|error" $$log || true; \
	done; done; \
	exit $$failed
