settle_slow: held output after alternating full-scale steps at 125 kS/s
.param period=8u speed_level=0 lead=0.3u stop=40.4u ceiling=20n
* A 20 ns step ceiling instead of 5 ns took 40 % less CPU and moved the error by
* 0.4 % of its value at ss_cold.
.include benches/settle.inc
.end
