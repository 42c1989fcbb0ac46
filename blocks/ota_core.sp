* OTA with its slew enhancer and switched-capacitor CMFB, the drawn core
* vctl (CMFB output) and vtop (top-source gates) are joined by the level above.
* Keeping them apart lets the loop testbench open the common-mode loop there.
.subckt ota_core inp inn outp outn vctl vtop vcm vbp vbpc vbnc vbn vbcm p1e p1eb p2 p2b en enb vdd vss
* foldp and foldn are named at this level so that testbenches probe them by the
* same name on the schematic and on the extracted core.
Xota inp inn outp outn vtop vbp vbpc vbnc vbn enb foldp foldn vdd vss ota
Xcmfb outp outn vctl vcm vbcm p1e p1eb p2 p2b enb en vdd vss cmfb
.ends ota_core
