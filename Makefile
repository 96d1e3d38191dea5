# RUDI build and test

CXX := g++
CXXFLAGS := -std=c++17 -O2 -Wall -Wextra -Werror -Imodel
BIN := build/bin
CONFIG := signoff/rudi.toml

MEASURE_SOURCES := model/measure.cpp model/clock_measure.cpp
MEASURE_HEADERS := model/measure.h model/clock_measure.h

.PHONY: all test lane check pending plots clean dco_table

all: $(BIN)/rudi_measure $(BIN)/test_measure $(BIN)/test_clock_measure

$(BIN):
	mkdir -p $@

$(BIN)/rudi_measure: $(MEASURE_SOURCES) model/rudi_measure.cpp $(MEASURE_HEADERS) | $(BIN)
	$(CXX) $(CXXFLAGS) $(MEASURE_SOURCES) model/rudi_measure.cpp -o $@

$(BIN)/test_measure: $(MEASURE_SOURCES) tests/test_measure.cpp $(MEASURE_HEADERS) | $(BIN)
	$(CXX) $(CXXFLAGS) $(MEASURE_SOURCES) tests/test_measure.cpp -o $@

$(BIN)/test_clock_measure: $(MEASURE_SOURCES) tests/test_clock_measure.cpp $(MEASURE_HEADERS) | $(BIN)
	$(CXX) $(CXXFLAGS) $(MEASURE_SOURCES) tests/test_clock_measure.cpp -o $@

# g++ and script tests
test: all
	$(BIN)/test_measure
	$(BIN)/test_clock_measure
	python3 tests/channel_pulse.py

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

# DCO table over every band at tt, ss and ff, outside CI (about 17 CPU minutes a corner)
DCO_TABLE_RUN := build/signoff/dco_table.sim.dco_table/spec/dco_table

dco_table: all
	@mkdir -p build/dco_table; status=0; for corner in tt ss ff; do \
	  echo "dco_table: $$corner"; \
	  signoff sim benches/dco_table.toml dco_table --corner $$corner || status=1; \
	  cp $(DCO_TABLE_RUN)/$$corner/command.log build/dco_table/$$corner.log || status=1; \
	done; \
	python3 benches/dco_path.py collect build/dco_table tt ss ff > build/dco_table/table.md || status=1; \
	cat build/dco_table/table.md; exit $$status

clean:
	rm -rf build
