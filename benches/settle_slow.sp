settle_slow: held output after alternating full-scale steps at 125 kS/s
.param period=8u speed_level=0 stop=48.4u
.include benches/settle.inc
.end
