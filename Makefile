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
