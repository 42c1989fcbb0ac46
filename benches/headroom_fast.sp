headroom_fast: saturation margin of the output branch while the stage slews at 1 MS/s
.param period=1u speed_level={vdd} lead=0 idle=0.1u start=4u stop=6.1u
.include benches/headroom.inc
.end
