slew_slow: core and bias in the hold configuration, full-scale steps at 125 kS/s
.param period=8u speed_level=0 stop=48.4u
.include benches/model/slew.inc
.end
