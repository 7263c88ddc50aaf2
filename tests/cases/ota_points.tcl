# Hand figures of three corners for the OTA bench's tests: tt whole, ff_hot with a garbled vtune and
# without its nodes, and ss_cold with a garbled VBP.
set tt(vtune) 1.291694806
set tt(vdd) 1.8
set tt(ota_tail_vsd) 0.65
set tt(ota_fold) 0.17
set tt(ota_reference) 0.88
set tt(ota_bias_n) 0.66
set tt(ota_bias_p) 0.61
set tt(ota_bias_p_cascode) 0.45
set tt(ota_cascode_gate) 0.9
set ff_hot(vtune) 1.21x
set ss_cold(vtune) 1.4
set ss_cold(vdd) 1.62
set ss_cold(ota_tail_vsd) 0.24
set ss_cold(ota_fold) 0.14
set ss_cold(ota_reference) 0.92
set ss_cold(ota_bias_n) 0.72
set ss_cold(ota_bias_p) 0.3O1
set ss_cold(ota_bias_p_cascode) 0.17
set ss_cold(ota_cascode_gate) 0.94
