settle_fast: held output after alternating full-scale steps at 1 MS/s
.param period=1u speed_level={vdd} lead=0.3u stop=5.4u ceiling=5n
.include benches/settle.inc
.end
