# Hand figures of three corners for the mirror bench's tests: ss_hot whole, tt without its
# mirror_summing_high, and ff_hot with a garbled mirror_drain_mid.
set ss_hot(mirror_drain_high) 1.415613954
set ss_hot(mirror_drain_low) 1.341556547
set ss_hot(mirror_drain_mid) 1.37858525
set ss_hot(mirror_summing_high) 0.9
set ss_hot(mirror_summing_low) 0.7
set ss_hot(mirror_summing_mid) 0.8
set tt(mirror_drain_high) 1.329288957
set tt(mirror_drain_low) 1.250550994
set tt(mirror_drain_mid) 1.289919975
set tt(mirror_summing_low) 0.7
set tt(mirror_summing_mid) 0.8
set ff_hot(mirror_drain_high) 1.257443197
set ff_hot(mirror_drain_low) 1.171419198
set ff_hot(mirror_drain_mid) 1.21x
set ff_hot(mirror_summing_high) 0.9
set ff_hot(mirror_summing_low) 0.7
set ff_hot(mirror_summing_mid) 0.8
