* papwell_bigfet, extracted by Magic
* papwell_bigfet
* papwell_detector, extracted by the project
* papwell_detector
* papwell_rdiode, extracted by the project
* papwell_rdiode
