slew_fast: core and bias in the hold configuration, full-scale steps and a ladder of small steps at 1 MS/s
.param period=1u speed_level={vdd} stop=15.1u tmax=1n
.include benches/model/slew.inc
.end
