# RUDI build and test

CXX := g++
CXXFLAGS := -std=c++17 -O2 -Wall -Wextra -Werror -Imodel
BIN := build/bin
CONFIG := signoff/rudi.toml

MEASURE_SOURCES := model/measure.cpp
MEASURE_HEADERS := model/measure.h
LINK_SOURCES := model/link_params.cpp model/link_channel.cpp model/link_dco.cpp model/link_sim.cpp \
	model/link_jtol.cpp model/link_host.cpp model/link_eye.cpp model/link_energy.cpp model/link_session.cpp
LINK_HEADERS := $(LINK_SOURCES:.cpp=.h)

.PHONY: all test lane check pending plots model-plots clean rtl

all: $(BIN)/rudi_measure $(BIN)/test_measure $(BIN)/test_link $(BIN)/rudi_link $(BIN)/logic_bench

$(BIN):
	mkdir -p $@

$(BIN)/rudi_measure: $(MEASURE_SOURCES) model/rudi_measure.cpp $(MEASURE_HEADERS) | $(BIN)
	$(CXX) $(CXXFLAGS) $(MEASURE_SOURCES) model/rudi_measure.cpp -o $@

$(BIN)/test_measure: $(MEASURE_SOURCES) tests/test_measure.cpp $(MEASURE_HEADERS) | $(BIN)
	$(CXX) $(CXXFLAGS) $(MEASURE_SOURCES) tests/test_measure.cpp -o $@

$(BIN)/test_link: $(MEASURE_SOURCES) $(LINK_SOURCES) tests/test_link.cpp $(MEASURE_HEADERS) $(LINK_HEADERS) | $(BIN)
	$(CXX) $(CXXFLAGS) $(MEASURE_SOURCES) $(LINK_SOURCES) tests/test_link.cpp -o $@

# Verilated logic; Verilator's own make builds it with its default flags
RTL := $(wildcard rtl/*.sv)
VERILATED := build/verilated
VERILATOR_INCLUDE := $(shell verilator --getenv VERILATOR_ROOT 2>/dev/null)/include
LOGIC_CXXFLAGS := $(CXXFLAGS) -isystem $(VERILATED) -isystem $(VERILATOR_INCLUDE) -isystem $(VERILATOR_INCLUDE)/vltstd
LOGIC_LIBS := $(VERILATED)/Vrudi_logic__ALL.a $(VERILATED)/libverilated.a -pthread
LOGIC_SOURCES := $(MEASURE_SOURCES) $(LINK_SOURCES) model/link_logic.cpp
LOGIC_HEADERS := $(MEASURE_HEADERS) $(LINK_HEADERS) model/link_logic.h

$(VERILATED)/Vrudi_logic__ALL.a: $(RTL)
	@test -n "$(RTL)" || { echo "make: rtl/*.sv holds no logic to Verilate" >&2; exit 1; }
	mkdir -p $(VERILATED)
	verilator --cc --build -j 2 --top-module rudi_logic -Mdir $(VERILATED) $(RTL)

$(BIN)/rudi_link: $(LOGIC_SOURCES) model/rudi_link.cpp $(LOGIC_HEADERS) $(VERILATED)/Vrudi_logic__ALL.a | $(BIN)
	$(CXX) $(LOGIC_CXXFLAGS) $(LOGIC_SOURCES) model/rudi_link.cpp $(LOGIC_LIBS) -o $@

$(BIN)/logic_bench: $(LOGIC_SOURCES) tb/logic_bench.cpp $(LOGIC_HEADERS) $(VERILATED)/Vrudi_logic__ALL.a | $(BIN)
	$(CXX) $(LOGIC_CXXFLAGS) $(LOGIC_SOURCES) tb/logic_bench.cpp $(LOGIC_LIBS) -o $@

# g++ and script tests
test: all
	$(BIN)/test_measure
	$(BIN)/test_link
	python3 tests/channel_pulse.py

# logic lint, synthesis, reset test and directed testbenches
rtl:
	bash tb/run_rtl_checks.sh

# lane at the typical corner
lane: all
	signoff sim $(CONFIG) lane_long --corner tt

# whole sign-off, then the open items
check: all test
	@status=0; signoff run $(CONFIG) || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# plots for the docs (matplotlib); the eye comes from the last make lane
LANE_RUN := build/signoff/rudi.sim.lane_long/spec/lane_long/tt

plots:
	python3 doc/plots/plot_channels.py
	python3 doc/plots/plot_eye.py $(LANE_RUN) --label "lane_long tt, transistor schematic, signoff sim"
	$(MAKE) --no-print-directory model-plots

# training trace and jitter tolerance of the link model at tt
MODEL_PLOTS := build/model_plots

model-plots: $(BIN)/rudi_link
	mkdir -p $(MODEL_PLOTS)
	$(BIN)/rudi_link train --params model/params/tt.txt --channel long --trace $(MODEL_PLOTS)/training_tt.csv
	$(BIN)/rudi_link jtol --params model/params/tt.txt --channel long --points $(MODEL_PLOTS)/jtol_tt.csv
	python3 doc/plots/plot_training.py $(MODEL_PLOTS)/training_tt.csv \
	  --label "model, rudi_link train --params model/params/tt.txt --channel long"
	python3 doc/plots/plot_jtol.py $(MODEL_PLOTS)/jtol_tt.csv \
	  --label "model, rudi_link jtol --params model/params/tt.txt --channel long"

clean:
	rm -rf build
