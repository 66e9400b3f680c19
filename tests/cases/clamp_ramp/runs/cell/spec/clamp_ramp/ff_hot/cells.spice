* written for tests/test_clamp_ramp_table.py
* papwell_clamp, extracted by the project
