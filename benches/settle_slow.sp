settle_slow: held output after alternating full-scale steps at 125 kS/s
.param period=8u speed_level=0 lead=0.3u stop=40.4u
.include benches/settle.inc
.end
