slew_slow: core and bias in the hold configuration, full-scale steps and a ladder of small steps at 125 kS/s
.param period=8u speed_level=0 stop=120.8u tmax=4n
.include benches/model/slew.inc
.end
