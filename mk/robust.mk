# Bad input (issue 14): every case in tests/cases/robust must give its error (file:line, what is wrong),
# exit 1 and leave the previous output set untouched; good cases must generate.
#   make robust-cases   the cases with the release tool, the probe cases, and the runner's self-test
#   make robust-asan    the same cases with an -fsanitize=address,undefined build of the tool (build/asan);
#                       any sanitizer report fails. Portable flags only (no -march).
ASAN_BUILD    := $(BUILD)/asan
ASAN_RULEGRID := $(ASAN_BUILD)/rulegrid
ROBUST_CASES   = python3 tests/cases/robust/run_cases.py

.PHONY: robust-cases robust-asan
robust-cases: $(RULEGRID)
	$(ROBUST_CASES) --tool $(RULEGRID) --work $(BUILD)/robust --self-test --probe
TEST_TARGETS += robust-cases

# Only the tool itself is built with the sanitizers (flags in CMakeLists.txt, RULEGRID_SANITIZE), not the unit tests.
$(ASAN_RULEGRID): CMakeLists.txt $(shell find src -name '*.cpp' -o -name '*.hpp')
	cmake -S . -B $(ASAN_BUILD) -DCMAKE_BUILD_TYPE=Sanitize -DRULEGRID_SANITIZE=ON >/dev/null
	cmake --build $(ASAN_BUILD) --target rulegrid -j $(JOBS)
	@touch $@

robust-asan: $(ASAN_RULEGRID)
	ASAN_OPTIONS=detect_leaks=1:halt_on_error=1:abort_on_error=0 UBSAN_OPTIONS=print_stacktrace=1:halt_on_error=1 \
	  $(ROBUST_CASES) --tool $(ASAN_RULEGRID) --work $(BUILD)/robust-asan --sanitizer --self-test
TEST_TARGETS += robust-asan
