settle_fast: held output after alternating full-scale steps at 1 MS/s
.param period=1u speed_level={vdd} stop=6.1u
.include benches/settle.inc
.end
