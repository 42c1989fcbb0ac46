* PMOS-input folded cascode with adaptive biasing of the output branch
* Input inp steers foldp and drives outn; inn steers foldn and drives outp.
.subckt ota inp inn outp outn vctl vbp vbpc vbnc vbn enb foldp foldn vdd vss

* INPUT PAIR
XMtail tail vbp vdd vdd sg13_hv_pmos w=36u l=2u ng=4           ; 18 uA, 1.25 x sink so a slewing fold node always has spare current to rise
XMinp foldp inp tail tail sg13_hv_pmos w=60u l=0.5u ng=6       ; 30 um2, weak inversion for gm1 above 107 uS at ff_hot
XMinn foldn inn tail tail sg13_hv_pmos w=60u l=0.5u ng=6       ; bulk on source keeps tail headroom at ss_cold

* FOLDING SINKS
XMsp foldp vbn vss vss sg13_hv_nmos w=42u l=3u ng=4             ; 14 uA, 126 um2 because its error counts 2.8 times in the held CM, fold node at or below 0.3 V at ff_hot
XMsn foldn vbn vss vss sg13_hv_nmos w=42u l=3u ng=4             ; as XMsp

* NMOS CASCODES
XMcp outn vbnc foldp vss sg13_hv_nmos w=20u l=1u ng=2           ; carries 5 uA at rest and 30 uA while the far side boosts
XMcn outp vbnc foldn vss sg13_hv_nmos w=20u l=1u ng=2           ; as XMcp

* TOP SOURCES
XMtn topn vctl vdd vdd sg13_hv_pmos w=40u l=1u ng=8             ; sink minus half the tail, 5 uA, weak inversion so that current errors move vctl little
XMtp topp vctl vdd vdd sg13_hv_pmos w=40u l=1u ng=8             ; as XMtn

* PMOS CASCODES
XMpn outn vbpc topn vdd sg13_hv_pmos w=16u l=1u ng=2            ; wide so the top node moves little at 25 uA
XMpp outp vbpc topp vdd sg13_hv_pmos w=16u l=1u ng=2            ; as XMpn

* SLEW ENHANCER
* Only the clamp and the sense device have their gates on a folding node. Every
* sense current first fills a dead zone taken from vbp, so a leak below it reaches
* neither boost and the enhancer has no small-signal gain at rest. The clamp takes
* the spare tail current once its folding node rises, which sets the boost ceiling
* from the bias alone.
XMkp foldp foldp vss vss sg13_hv_nmos w=2u l=6u                 ; W/L of 1/3, clamp and sense leak about 0.3 % of the slow sink at ff_hot
XMkn foldn foldn vss vss sg13_hv_nmos w=2u l=6u                 ; 12 um2 for a close match to the sense device
XMsp2 sensep foldp vss vss sg13_hv_nmos w=2.5u l=6u             ; 1.25 x clamp, the risen node adds 0.7 uA to its own sink
XMsn2 sensen foldn vss vss sg13_hv_nmos w=2.5u l=6u             ; as XMsp2

* DEAD ZONE
XMlp sensep vbp vdd vdd sg13_hv_pmos w=0.8u l=2u                ; tail width / 45, 0.45 uA at tt, ten times the sense leak at ff_hot and 125 kS/s
XMln sensen vbp vdd vdd sg13_hv_pmos w=0.8u l=2u                ; as XMlp

* TOP BOOST
XMdp sensep sensep vdd vdd sg13_hv_pmos w=4u l=1u               ; diode unit, L = 1 um like its boosts so the ratios hold at low drain voltage
XMdn sensen sensen vdd vdd sg13_hv_pmos w=4u l=1u               ; as XMdp
XMup topn sensep vdd vdd sg13_hv_pmos w=32u l=1u ng=2           ; 8 x diode, about 25 uA into the rising output
XMun topp sensen vdd vdd sg13_hv_pmos w=32u l=1u ng=2           ; as XMup

* FAR-SINK BOOST
XMop drivep sensep vdd vdd sg13_hv_pmos w=8u l=1u               ; 2 x diode, charges the NMOS mirror gate within the turn-on line
XMon driven sensen vdd vdd sg13_hv_pmos w=8u l=1u               ; as XMop
XMqp drivep vbn vss vss sg13_hv_nmos w=1.5u l=3u                 ; 0.5 uA from the sink bias, pulls the boost off once the sense stops
XMqn driven vbn vss vss sg13_hv_nmos w=1.5u l=3u                 ; as XMqp
XMrp drivep drivep vss vss sg13_hv_nmos w=8u l=1u               ; NMOS diode, the reference of the 4 x far boost
XMrn driven driven vss vss sg13_hv_nmos w=8u l=1u               ; as XMrp
XMbp foldn drivep vss vss sg13_hv_nmos w=32u l=1u ng=2          ; 4 x diode, both outputs slew within 12 % of each other
XMbn foldp driven vss vss sg13_hv_nmos w=32u l=1u ng=2          ; as XMbp

* POWER-DOWN
XMzp foldp enb vss vss sg13_hv_nmos w=1u l=0.5u                 ; small, only pulls the folding node to vss in power-down
XMzn foldn enb vss vss sg13_hv_nmos w=1u l=0.5u                 ; as XMzp

.ends ota
