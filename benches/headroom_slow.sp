headroom_slow: saturation margin of the output branch while the stage slews at 125 kS/s
.param period=8u speed_level=0 lead=0 idle=12.5n start=32u stop=48.4u
.include benches/headroom.inc
.end
