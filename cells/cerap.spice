* Cerap power entry
.subckt cerap LA LB VRECT VCORE VREF REF_OK POR_N TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TEST VSS

xctl TEST REF_OK en enb run runb VRECT VSS ctl
xrect LA LB vrect_rect run runb VSS rect
xclamp vrect_clamp clamp_gate TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VSS clamp_core
xlimiter LA LB VRECT clamp_gate run runb VSS limiter
xbias VRECT VREF en enb ib_ldo ib_por VSS bias
xldo VRECT VREF VCORE VCORE ib_ldo en enb VSS ldo
xpor VRECT VCORE VREF ib_por en enb POR_N VSS por

* estimated wire loads
* rail straps from the rectifier and to the clamp, 40 um of wide Metal5 each
xw_rect vrect_rect VRECT Rparasitic r=0.3
xw_clamp VRECT vrect_clamp Rparasitic r=0.3
xw_vrect VRECT VSS cparasitic c=0.4p
xw_vref VREF VSS cparasitic c=60f
xw_vcore VCORE VSS cparasitic c=0.2p
xw_en en VSS cparasitic c=30f
xw_enb enb VSS cparasitic c=30f
xw_run run VSS cparasitic c=20f
xw_runb runb VSS cparasitic c=20f
xw_ib_ldo ib_ldo VSS cparasitic c=25f
xw_ib_por ib_por VSS cparasitic c=25f
xw_la LA VSS cparasitic c=0.15p
xw_lb LB VSS cparasitic c=0.15p
* shunt gate to the limiter's sense, 60 um of Metal2
xw_gate clamp_gate VSS cparasitic c=15f
.ends cerap
