slew_fast: core and bias in the hold configuration, full-scale steps at 1 MS/s
.param period=1u speed_level={vdd} stop=6.1u
.include benches/model/slew.inc
.end
