* OTA with its slew enhancer and switched-capacitor CMFB, the drawn core
* vctl (CMFB output) and vtop (top-source gates) are joined by the level above.
* Keeping them apart lets the loop testbench open the common-mode loop there.
.subckt ota_core inp inn outp outn vctl vtop vcm vbp vbpc vbnc vbn vbcm p1e p1eb p2 p2b rdy rdyb enb vdd vss
* foldp and foldn are named at this level so that testbenches probe them by the
* same name on the schematic and on the extracted core.
Xota inp inn outp outn vtop vbp vbpc vbnc vbn enb foldp foldn vdd vss ota
Xcmfb outp outn vctl vcm vbcm p1e p1eb p2 p2b rdy rdyb vdd vss cmfb

* VBCM REPLICA
* The loop only level-shifts vbcm, so any error between this replica and the top
* sources lands in the held CM. It is drawn in the row of the top sources, in
* common centroid with them, and bias sinks its current from vbcm.
XMtr replica vbcm vdd vdd sg13_hv_pmos w=30.4u l=1u ng=8        ; 4/5 of a top source less 5 %, centres the static CM of the drawn core
XMcr vbcm vbpc replica vdd sg13_hv_pmos w=12.8u l=1u ng=2        ; 4/5 of the PMOS cascode, so the replica drain sits as the top source drain

* POWER-DOWN
* Both replica devices are off in power-down, where the bias holds vbcm and vbpc at
* vdd, so replica would float near vss and vbcm would pull it below vss as it falls
* after enable. XMpark holds it a threshold below vdd until enb falls. Its drain is
* on vbcm rather than vdd, because enb dips up to 20 mV below vss at clock edges.
XMpark vbcm enb replica vss sg13_hv_nmos w=0.5u l=0.5u            ; minimum, only holds the node in power-down
.ends ota_core
