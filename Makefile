# RUDI build and test

CXX := g++
CXXFLAGS := -std=c++17 -O2 -Wall -Wextra -Werror -Imodel
BIN := build/bin
CONFIG := signoff/rudi.toml

MEASURE_SOURCES := model/measure.cpp model/offset_measure.cpp
MEASURE_HEADERS := model/measure.h model/offset_measure.h

.PHONY: all test lane check pending plots clean slicer-offset ctle-offset lane-offset slicer-trim offset-record

all: $(BIN)/rudi_measure $(BIN)/test_measure $(BIN)/test_offset

$(BIN):
	mkdir -p $@

$(BIN)/rudi_measure: $(MEASURE_SOURCES) model/rudi_measure.cpp $(MEASURE_HEADERS) | $(BIN)
	$(CXX) $(CXXFLAGS) $(MEASURE_SOURCES) model/rudi_measure.cpp -o $@

$(BIN)/test_measure: $(MEASURE_SOURCES) tests/test_measure.cpp $(MEASURE_HEADERS) | $(BIN)
	$(CXX) $(CXXFLAGS) $(MEASURE_SOURCES) tests/test_measure.cpp -o $@

$(BIN)/test_offset: $(MEASURE_SOURCES) tests/test_offset.cpp $(MEASURE_HEADERS) | $(BIN)
	$(CXX) $(CXXFLAGS) $(MEASURE_SOURCES) tests/test_offset.cpp -o $@

# g++ and script tests
test: all
	$(BIN)/test_measure
	$(BIN)/test_offset
	python3 tests/channel_pulse.py

# lane at the typical corner
lane: all
	signoff sim $(CONFIG) lane_long --corner tt

# offset runs, outside CI; JOBS sets signoff's cores
JOBS ?= 1
OFFSET_CONFIG := signoff/rudi_offset_runs.toml
OFFSET_RUNS := build/offset_runs
CORNERS := tt ss ff

slicer-offset: all
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) slicer_offset --corner $$corner --samples 12 -j $(JOBS) \
	    --out $(OFFSET_RUNS)/slicer_offset_$$corner || exit 1; done

ctle-offset: all
	for corner in $(CORNERS); do \
	  signoff sim $(OFFSET_CONFIG) ctle_offset --corner $$corner --samples 12 -j $(JOBS) \
	    --out $(OFFSET_RUNS)/ctle_offset_$$corner || exit 1; done

slicer-trim: all
	for corner in $(CORNERS); do \
	  signoff sim $(OFFSET_CONFIG) slicer_trim --corner $$corner --samples 0 -j $(JOBS) \
	    --out $(OFFSET_RUNS)/slicer_trim_$$corner || exit 1; done

lane-offset: all
	signoff sim $(OFFSET_CONFIG) lane_offset --corner tt --samples 2 -j $(JOBS) --out $(OFFSET_RUNS)/lane_offset_tt

# record of the slicer-offset and ctle-offset runs, for the model's offset records
offset-record:
	python3 benches/offset_record.py --runs $(OFFSET_RUNS)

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

clean:
	rm -rf build
