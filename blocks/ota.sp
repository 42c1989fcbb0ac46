* PMOS-input folded cascode with adaptive biasing of the output branch
* Input inp steers foldp and drives outn; inn steers foldn and drives outp.
.subckt ota inp inn outp outn vctl vbp vbpc vbnc vbn enb vdd vss

* INPUT PAIR
XMtail tail vbp vdd vdd sg13_hv_pmos w=36u l=2u ng=4           ; 18 uA, 1.25 x sink so a slewing fold node always has spare current to rise
XMinp foldp inp tail tail sg13_hv_pmos w=60u l=0.5u ng=6       ; 30 um2, weak inversion for gm1 above 107 uS at ff_hot
XMinn foldn inn tail tail sg13_hv_pmos w=60u l=0.5u ng=6       ; bulk on source keeps tail headroom at ss_cold

* FOLDING SINKS
XMsp foldp vbn vss vss sg13_hv_nmos w=28u l=2u ng=4             ; 14 uA, 56 um2 keeps the fold node near 0.3 V at ff_hot
XMsn foldn vbn vss vss sg13_hv_nmos w=28u l=2u ng=4

* NMOS CASCODES
XMcp outn vbnc foldp vss sg13_hv_nmos w=20u l=1u ng=2           ; carries 5 uA at rest and 30 uA while the far side boosts
XMcn outp vbnc foldn vss sg13_hv_nmos w=20u l=1u ng=2

* TOP SOURCES
XMtn topn vctl vdd vdd sg13_hv_pmos w=10u l=2u ng=2             ; sink minus half the tail, 5 uA, gate from the CMFB
XMtp topp vctl vdd vdd sg13_hv_pmos w=10u l=2u ng=2

* PMOS CASCODES
XMpn outn vbpc topn vdd sg13_hv_pmos w=16u l=1u ng=2            ; wide so the top node moves little at 25 uA
XMpp outp vbpc topp vdd sg13_hv_pmos w=16u l=1u ng=2

* SLEW ENHANCER
* The clamp diode takes the spare tail current (tail minus sink, 4 uA) once a
* fold node rises, which holds the node near 0.7 V and sets the boost ceiling
* from the bias alone. Every enhancer device copies the clamp by area.
XMkp foldp foldp vss vss sg13_hv_nmos w=4u l=1u                 ; clamp, 4 uA at about 0.75 V, off at the 0.3 V rest level
XMkn foldn foldn vss vss sg13_hv_nmos w=4u l=1u
XMbp foldn foldp vss vss sg13_hv_nmos w=20u l=1u ng=2           ; 5 x clamp, 16 uA into the far sink where its low Vds costs a fifth
XMbn foldp foldn vss vss sg13_hv_nmos w=20u l=1u ng=2
XMsp2 sensep foldp vss vss sg13_hv_nmos w=4u l=1u               ; 1 x clamp, sense for the top boost
XMsn2 sensen foldn vss vss sg13_hv_nmos w=4u l=1u
XMdp sensep sensep vdd vdd sg13_hv_pmos w=4u l=1u
XMdn sensen sensen vdd vdd sg13_hv_pmos w=4u l=1u
XMup topn sensep vdd vdd sg13_hv_pmos w=20u l=1u ng=2           ; 5 x sense, 20 uA beside the top source of the rising side
XMun topp sensen vdd vdd sg13_hv_pmos w=20u l=1u ng=2

* POWER-DOWN
XMzp foldp enb vss vss sg13_hv_nmos w=1u l=0.5u
XMzn foldn enb vss vss sg13_hv_nmos w=1u l=0.5u

.ends ota
