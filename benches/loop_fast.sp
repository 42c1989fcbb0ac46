loop_fast: open-loop gain and loop margins in the hold configuration at 1 MS/s bias
.param period=1u speed_level={vdd} stop=5.45u
.include benches/loop.inc
.end
