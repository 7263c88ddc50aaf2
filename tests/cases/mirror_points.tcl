# Hand figures of three corners for the mirror bench's tests: ss_hot whole, tt without its
# mirror_summing_high and its mirror_bias_p, and ff_hot with a garbled mirror_drain_mid and a garbled
# mirror_gate_p.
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
set ss_hot(mirror_gate_n) 0.5286911
set ss_hot(mirror_gate_p) 0.6314021
set ss_hot(mirror_bias_n) 0.8398765
set ss_hot(mirror_bias_p) 0.4135127
set tt(mirror_gate_n) 0.5705
set tt(mirror_gate_p) 0.6985
set tt(mirror_bias_n) 0.7899
set ff_hot(mirror_gate_n) 0.487
set ff_hot(mirror_gate_p) 1.O59
set ff_hot(mirror_bias_n) 0.72
set ff_hot(mirror_bias_p) 0.9039
