CROSSINGS_CONFIG := crossings/texwur.toml
CROSSINGS_OUT := build/crossings
CROSSINGS_PVT := ss_hot ff_hot_low ss_rc_low ff_rc_high sf fs
CROSSINGS_CLOCK := skew_late skew_early duty_48 duty_52 ff_skew_late ff_skew_early
CROSSINGS_FLO := 400e6 900e6

.PHONY: crossings-lo

# One simulation at a time. Each run's printed lines go to build/crossings/BENCH_CORNER_FLO.txt,
# and the target fails when a run prints no figures or misses a row.
crossings-lo:
	@mkdir -p $(CROSSINGS_OUT)
	@status=0; \
	for corner in $(CROSSINGS_PVT); do for flo in $(CROSSINGS_FLO); do \
	  out=$(CROSSINGS_OUT)/lo_$${corner}_$$flo.txt; \
	  signoff sim $(CROSSINGS_CONFIG) lo -j 1 --samples 0 --corner $$corner --at flo=$$flo \
	    --out $(CROSSINGS_OUT)/runs/lo_$${corner}_$$flo > $$out 2>&1 || status=1; \
	  grep -q "dead_time_bank_ps=" $$out && ! grep -q "not met\|not measured" $$out || status=1; \
	  grep "flo=" $$out | head -1; \
	done; done; \
	for corner in $(CROSSINGS_CLOCK); do for flo in $(CROSSINGS_FLO); do \
	  out=$(CROSSINGS_OUT)/lo_clock_$${corner}_$$flo.txt; \
	  signoff sim $(CROSSINGS_CONFIG) lo_clock -j 1 --samples 0 --corner $$corner --at flo=$$flo \
	    --out $(CROSSINGS_OUT)/runs/lo_clock_$${corner}_$$flo > $$out 2>&1 || status=1; \
	  grep -q "dead_time_bank_ps=" $$out && grep -q "failures=0," $$out || status=1; \
	  grep "flo=" $$out | head -1; \
	done; done; \
	exit $$status
