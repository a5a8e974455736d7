CROSSINGS_CONFIG := crossings/texwur.toml
CROSSINGS_OUT := build/crossings
CROSSINGS_PVT := ss_hot ff_hot_low ss_rc_low ff_rc_high sf fs
CROSSINGS_CLOCK := skew_late skew_early duty_48 duty_52 ff_skew_late ff_skew_early
CROSSINGS_FLO := 400e6 900e6

CROSSINGS_RC := ss_hot ff_hot_low ss_rc_low ff_rc_high

.PHONY: crossings-lo crossings-chain

# One simulation at a time. Each run's printed lines go to build/crossings/BENCH_CORNER_FLO.txt,
# and the target fails when a run prints no figures or misses a row.
crossings-lo:
	@mkdir -p $(CROSSINGS_OUT)
	@status=0; \
	for corner in $(CROSSINGS_PVT); do for flo in $(CROSSINGS_FLO); do \
	  out=$(CROSSINGS_OUT)/lo_$${corner}_$$flo.txt; \
	  signoff sim $(CROSSINGS_CONFIG) lo -j 1 --samples 0 --corner $$corner --at flo=$$flo \
	    --out $(CROSSINGS_OUT)/runs/lo_$${corner}_$$flo > $$out 2>&1 || status=1; \
	  grep -q "dead_time_bank_ps=" $$out && ! grep -q "missed\|not met\|not measured" $$out || status=1; \
	  grep "flo=" $$out | head -1; \
	done; done; \
	for corner in $(CROSSINGS_CLOCK); do for flo in $(CROSSINGS_FLO); do \
	  out=$(CROSSINGS_OUT)/lo_clock_$${corner}_$$flo.txt; \
	  signoff sim $(CROSSINGS_CONFIG) lo_clock -j 1 --samples 0 --corner $$corner --at flo=$$flo \
	    --out $(CROSSINGS_OUT)/runs/lo_clock_$${corner}_$$flo > $$out 2>&1 || status=1; \
	  grep -q "dead_time_bank_ps=" $$out && grep -q ": failures=0," $$out || status=1; \
	  grep "flo=" $$out | head -1; \
	done; done; \
	exit $$status

# The rx bench at 868 MHz and the front bench of the drawn lna at 433 and 868 MHz, at the four
# crossings of supply, temperature and the passives. Printed lines go to build/crossings/.
crossings-chain:
	@mkdir -p $(CROSSINGS_OUT)
	@status=0; \
	for corner in $(CROSSINGS_RC); do \
	  out=$(CROSSINGS_OUT)/rx_$${corner}_868e6.txt; \
	  signoff sim $(CROSSINGS_CONFIG) rx -j 1 --samples 0 --corner $$corner --at flo=868e6 \
	    --out $(CROSSINGS_OUT)/runs/rx_$$corner > $$out 2>&1 || status=1; \
	  grep -q "gain_db=" $$out && ! grep -q "missed\|not met\|not measured" $$out || status=1; \
	  grep "^rx " $$out; \
	  out=$(CROSSINGS_OUT)/front_$$corner.txt; \
	  signoff sim crossings/lna.toml front -j 1 --corner $$corner \
	    --out $(CROSSINGS_OUT)/runs/front_$$corner > $$out 2>&1 || status=1; \
	  grep -q "s11_db=" $$out && ! grep -q "missed\|not met\|not measured" $$out || status=1; \
	  grep "^front " $$out; \
	done; \
	exit $$status
