# EMILC loop model: build rules, run from the project's root by the top Makefile's model block
# (make -f model/model.mk TARGET). Everything is built under build/model/, never in the source
# tree: the Verilated controller (rtl/, its file list rtl/emilc_ctrl.f) with Verilator 5, then the
# model's C++17 sources with g++ (-O2, no -march=native).
CXX ?= g++
VERILATOR ?= verilator
PYTHON ?= python3
B := build/model
CXXSTD := -std=c++17 -O2 -Wall -Wextra -pedantic
VROOT := $(shell $(VERILATOR) --getenv VERILATOR_ROOT 2>/dev/null)
RTL_LIST := rtl/emilc_ctrl.f
RTL := $(shell cat $(RTL_LIST) 2>/dev/null)
VOBJ := $(B)/vobj
VLIB := $(VOBJ)/Vemilc_ctrl__ALL.a $(VOBJ)/libverilated.a

CORE_SRC := model/src/params.cpp model/src/blocks.cpp model/src/loop.cpp model/src/meas.cpp
CORE_OBJ := $(patsubst model/src/%.cpp,$(B)/obj/%.o,$(CORE_SRC))
HDR := $(wildcard model/src/*.hpp)

.PHONY: all model test logic-bench
all: model
model: $(B)/emilc_model $(B)/logic_bench

# The controller, Verilated: flops start from seeded random values (x-initial unique), so the
# reset is what sets them.
$(VOBJ)/Vemilc_ctrl__ALL.a $(VOBJ)/libverilated.a &: $(RTL_LIST) $(RTL)
	@test -n "$(VROOT)" || { echo "model.mk: verilator not found" >&2; exit 1; }
	@test -n "$(RTL)" || { echo "model.mk: $(RTL_LIST) missing or empty" >&2; exit 1; }
	rm -rf $(VOBJ)
	$(VERILATOR) --cc -f $(RTL_LIST) --top-module emilc_ctrl -Mdir $(VOBJ) --build -j 1 \
	  --x-assign unique --x-initial unique -O3 -CFLAGS "-O2 -std=c++17" >$(B)/verilator.log 2>&1 \
	  || { cat $(B)/verilator.log >&2; exit 1; }

$(B)/obj/%.o: model/src/%.cpp $(HDR)
	@mkdir -p $(@D)
	$(CXX) $(CXXSTD) -c $< -o $@

$(B)/obj/ctrl_verilated.o: model/src/ctrl_verilated.cpp $(HDR) $(VLIB)
	@mkdir -p $(@D)
	$(CXX) $(CXXSTD) -Wno-unused-parameter -I$(VOBJ) -isystem $(VROOT)/include -isystem $(VROOT)/include/vltstd -c $< -o $@

$(B)/obj/scenarios.o: model/src/scenarios.cpp $(HDR)
	@mkdir -p $(@D)
	$(CXX) $(CXXSTD) -c $< -o $@

$(B)/emilc_model: $(B)/obj/main.o $(B)/obj/scenarios.o $(B)/obj/ctrl_verilated.o $(CORE_OBJ) $(VLIB)
	$(CXX) -o $@ $^ -pthread

$(B)/logic_bench: $(B)/obj/logic_bench.o $(B)/obj/scenarios.o $(B)/obj/ctrl_verilated.o $(CORE_OBJ) $(VLIB)
	$(CXX) -o $@ $^ -pthread

$(B)/obj/logic_bench.o: model/src/logic_bench.cpp $(HDR)
	@mkdir -p $(@D)
	$(CXX) $(CXXSTD) -c $< -o $@

# The model's own tests: no controller (a fixed one), so they build without rtl/.
$(B)/test_model: $(B)/obj/test_model.o $(CORE_OBJ)
	$(CXX) -o $@ $^

$(B)/obj/test_model.o: model/tests/test_model.cpp $(HDR)
	@mkdir -p $(@D)
	$(CXX) $(CXXSTD) -Imodel/src -c $< -o $@

test: $(B)/test_model
	$(B)/test_model tests/cases

logic-bench: $(B)/logic_bench
	$(B)/logic_bench tests/cases/model_params_tt.txt tests/cases/model_params_slow.txt tests/cases/model_params_fast.txt
