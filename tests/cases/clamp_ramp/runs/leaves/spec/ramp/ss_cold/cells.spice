* written for tests/test_clamp_ramp_table.py
* papwell_bigfet, extracted by Magic
* papwell_detector, extracted by the project
* papwell_rdiode, extracted by the project
