* Lagoon-Stagger differential S-parameters
.include cells/ls_amp.spice

vsup vcc 0 {vdd}
xamp inp inn outp outn vcc 0 ls_amp

* single-ended 50 ohm ports in the order inp inn outp outn
vport1 inp 0 dc 0 ac 1 portnum 1 z0 50
vport2 inn 0 dc 0 ac 1 portnum 2 z0 50
vport3 outp 0 dc 0 ac 1 portnum 3 z0 50
vport4 outn 0 dc 0 ac 1 portnum 4 z0 50

.control
* No save line: any explicit save leaves the S vectors out of the sp plot.
set wr_singlescale
set wr_vecnames

sp lin 65 24e9 40e9
wrdata sp_band.txt s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4

* 50 points a decade from 0.1 GHz put the last point at 120.2 GHz, just past the band
sp dec 50 0.1e9 120.5e9
wrdata sp_wide.txt s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
.endc
.end
