.subckt bias iref speed en vbp vbpc vbnc vbn vbcm vdd vss

* CONTROL INVERTERS
* en_b rises only to a threshold below vdd through the NMOS diode. The en edge kicks
* the inverter output by about 12 mV through its gate-drain capacitance, and from a
* rail-to-rail output that kick crossed vdd on the clamp gates.
Xen_inv_p en_top en vdd vdd sg13_hv_pmos w=2u l=0.45u ; minimum length, drives switch gates only
Xen_inv_level en_top en_top en_b vss sg13_hv_nmos w=2u l=0.45u ; diode, en_b high near 2.65 V at tt
Xen_inv_n en_b en vss vss sg13_hv_nmos w=1u l=0.45u ; half the PMOS width for a midrail threshold

* The speed inverter sees a 20 ns edge, and its NMOS holds speed_b at vss while
* ref_gate dips at enable. Both kicks had taken speed_b 4 mV below vss.
Xspeed_res speed speed_slow vss rppd w=0.5u l=195u ; 100 kOhm
Xspeed_cap speed_slow vss cap_cmim w=11.5u l=11.5u ; 200 fF
Xspeed_inv_p speed_b speed_slow vdd vdd sg13_hv_pmos w=2u l=0.45u ; as the enable inverter
Xspeed_inv_n speed_b speed_slow vss vss sg13_hv_nmos w=4u l=0.45u ; wide, for a low resistance on speed_b

* SLOW CLAMP RELEASE
* The PMOS clamps release about 150 ns after en rises, once the NMOS side draws
* current, so their gate edge cannot lift vbp, vbpc and vbcm over vdd. When en falls
* they close after the NMOS outputs are already at vss.
Xen_res en en_slow vss rppd w=0.5u l=390u ; 200 kOhm
Xen_cap en_slow vss cap_cmim w=18u l=18u ; 0.49 pF, 100 ns with the resistor

* REFERENCE STACK
* The common-gate PMOS keeps the 2 pF on the iref pin away from the reference nodes.
* Without it the pin sits at the top of the 170 kOhm resistor and recovers from the
* enable charge step with a time constant of about 450 ns.
Xisolate ref_top vss iref vdd sg13_hv_pmos w=1u l=2u ; long and narrow, pin near 1.8 V leaves headroom above ref_top
Xres_trim ref_top trim vss rppd w=0.5u l=30u ; 15 kOhm, lifts the slow fold node to the fast level
Xtrim_short ref_top speed trim vss sg13_hv_nmos w=4u l=0.45u ; about 0.5 kOhm against 11 kOhm
Xres_ref trim ref_gate vss rppd w=0.5u l=255u ; 131 kOhm, rppd for its 10 % spread, fold node at or below 0.31 V with ff devices and wcs resistors
Xref ref_drain ref_gate vss vss sg13_hv_nmos w=6.225u l=3u ; OTA sink density at 2.08 uA, which includes the current in the source's 20 MOhm
Xref_cascode ref_gate ref_top ref_drain vss sg13_hv_nmos w=4u l=1u ; OTA cascode density
Xref_extra extra_drain ref_gate vss vss sg13_hv_nmos w=41.4u l=3u ng=7 ; 6.65 more units, 4.7 % more current at 125 kS/s than seven gave, for the boost rate with the output capacitors
Xref_extra_cascode extra_top ref_top extra_drain vss sg13_hv_nmos w=26.6u l=1u ng=7 ; as Xref_extra
Xextra_switch ref_gate speed_b extra_top vss sg13_hv_nmos w=2u l=0.45u ; drop under 2 mV at 1.8 uA

* NMOS OUTPUTS
* The reference keeps sinking iref in power-down, so only the outputs are switched.
Xpass_vbn vbn en ref_gate vss sg13_hv_nmos w=1u l=0.45u ; carries no DC, 10 ns into the sink gates
Xclamp_vbn vbn en_b vss vss sg13_hv_nmos w=1u l=0.45u ; minimum, holds a gate only
Xpass_vbnc vbnc en ref_top vss sg13_hv_nmos w=1u l=0.45u ; carries no DC
Xclamp_vbnc vbnc en_b vss vss sg13_hv_nmos w=1u l=0.45u ; minimum, holds a gate only

* TAIL BRANCH
* The sink gates sit on vbn and the cascode gates on ref_top. Both sinks are off in
* power-down and the cascodes hold their drains above vss. With the sinks on ref_gate
* and their drains at vss, the dip of ref_gate as vbn and vbnc take their charge at
* enable pulled both drains 0.17 V below vss under the vdd-clamped outputs.
Xtail_sink tail_drain vbn vss vss sg13_hv_nmos w=24u l=3u ng=4 ; 8 uA at 1 MS/s, four units so that the spare tail current spreads less
Xtail_sink_cascode vbp ref_top tail_drain vss sg13_hv_nmos w=16u l=1u ng=4 ; holds the sink drain at the fold voltage
Xtail_replica vbp vbp vdd vdd sg13_hv_pmos w=15.3u l=2u ng=4 ; 4/9 of the tail less 4.5 %, 3.5 % more tail and about 15 % more spare current than at 15.84u, for the boost ceiling with the 0.5 pF output capacitors
Xclamp_vbp vbp en_slow vdd vdd sg13_hv_pmos w=4u l=0.45u ; 4 um, holds vbp within 0.2 mV of vdd against the clock edges in power-down

* TOP SOURCE BRANCH
* The replica of the top source and its cascode, whose gate is vbcm, sits in ota_core
* beside the top sources. This branch sinks its current from vbcm and drops vbpc below it.
Xstack_sink stack_drain vbn vss vss sg13_hv_nmos w=11.28u l=3u ng=2 ; 3.76 uA at 1 MS/s into the core's vbcm replica, 6 % below 4 uA as the top sources lost 6 % to the larger tail, two units so that vbcm recovers from each refresh of Cr within the hold
Xstack_sink_cascode vbpc ref_top stack_drain vss sg13_hv_nmos w=8u l=1u ng=2 ; as the tail branch
Xres_stack vbcm split vss rppd w=0.5u l=400u ; 205 kOhm, with its twin in parallel the top source drain sits 0.2 V (ff_hot) to 0.27 V (ss_cold) below vdd, headroom for the top boost
Xres_stack_twin vbcm split vss rppd w=0.5u l=400u ; as Xres_stack
Xres_stack_slow split vbpc vss rppd w=0.5u l=2553u ; total 10 times larger at 0.25 uA, where the cascode needs 80 mV more source-gate voltage than the top source
Xres_stack_slow_twin split vbpc vss rppd w=0.5u l=2553u ; as Xres_stack_slow
Xslow_short vbpc speed_b split vdd sg13_hv_pmos w=8u l=0.45u ; 1 to 2.5 kOhm, shorts the slow part at 1 MS/s
Xclamp_vbcm vbcm en_slow vdd vdd sg13_hv_pmos w=4u l=0.45u ; as Xclamp_vbp, the CMFB switches kick vbcm
Xclamp_vbpc vbpc en_slow vdd vdd sg13_hv_pmos w=4u l=0.45u ; as Xclamp_vbp

.ends bias
