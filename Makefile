# rulegrid: a generated BiCMOS CML cell kit for IHP SG13G2.
#   make        builds the tool and every cell of the kit
#   make test   runs everything CI runs
# Each area of the flow keeps its targets in mk/<area>.mk and adds its checks to TEST_TARGETS.

SHELL       := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
export PDK_ROOT ?= /opt/pdk
# The machine sets PDK=sky130A; every recipe here uses the IHP kit.
export PDK := ihp-sg13g2
KIT         := $(PDK_ROOT)/$(PDK)
BUILD       := build
TOOL_BUILD  := $(BUILD)/tool
RULEGRID    := $(TOOL_BUILD)/rulegrid
JOBS        ?= $(shell nproc)
# OpenMP programs (ngspice, OpenROAD) share CI's 2 cores with make -j2's other job: a waiting thread sleeps instead
# of spinning (issue 26: an ngspice DC sweep of 0.8 s took 106 s of CPU spinning beside a compile). Every ngspice run
# of the project also runs one thread (OMP_NUM_THREADS=1 or `set num_threads=1`).
export OMP_WAIT_POLICY := PASSIVE
SHARED      ?= ../shared

TEST_TARGETS :=

.PHONY: all tool unit-test test reference clean
all: tool cells

tool: $(RULEGRID)
$(RULEGRID): CMakeLists.txt $(shell find src tests/unit -name '*.cpp' -o -name '*.hpp')
	cmake -S . -B $(TOOL_BUILD) -DCMAKE_BUILD_TYPE=Release >/dev/null
	cmake --build $(TOOL_BUILD) -j $(JOBS)
	@touch $@

unit-test: tool
	cd $(TOOL_BUILD) && ctest --output-on-failure -j $(JOBS)
TEST_TARGETS += unit-test

# Reference documents: copied by command, checked against the shared checksums.
reference:
	cp $(SHARED)/reference/* docs/reference/
	cd docs/reference && sha256sum -c SHA256SUMS
reference-check:
	cd docs/reference && sha256sum -c SHA256SUMS
TEST_TARGETS += reference-check

include $(sort $(wildcard mk/*.mk))

test: $(TEST_TARGETS)
	@echo "make test: all checks passed ($(TEST_TARGETS))"

clean:
	rm -rf $(BUILD)
