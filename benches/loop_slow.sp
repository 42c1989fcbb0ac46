loop_slow: open-loop gain and loop margins in the hold configuration at 125 kS/s bias
.param period=8u speed_level=0 stop=43.6u
.include benches/loop.inc
.end
