* Cerap power entry
.subckt cerap LA LB VRECT VCORE VREF REF_OK POR_N TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TEST VSS

xctl TEST REF_OK en enb run runb vrect_clamp vss_clamp ctl
xrect la_rect lb_rect vrect_rect run runb vss_rect rect
xclamp vrect_clamp clamp_gate TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 vss_clamp clamp_core
xlimiter la_limiter lb_limiter vrect_limiter gate_limiter run runb vss_limiter limiter
xbias vrect_clamp VREF en enb ib_ldo ib_por vss_clamp bias
xldo vrect_clamp VREF vcore_ldo vcore_ldo ib_ldo en enb vss_clamp ldo
xpor vrect_clamp VCORE VREF ib_por en enb POR_N vss_clamp por

* straps between the blocks, from the drawn macro
* Resistance from the squares and cuts that layout/cerap.py reports, capacitance from the
* assembled macro's extraction less the blocks' own (layout/strap_loads.py), both of the layout
* that make gds draws. VRECT and VSS each run as one spine from the pin over the rectifier, past the
* limiter's stub, to the clamp; the small blocks hang on the clamp's end.
* The signal tracks' resistance (tens of ohms on Metal3) is left out, because they carry gate
* charge and bias currents under 1 uA.
xw_la_rect LA la_rect Rparasitic r=0.045
xw_la_limiter la_rect la_limiter Rparasitic r=0.210
xw_lb_rect LB lb_rect Rparasitic r=0.042
xw_lb_limiter lb_rect lb_limiter Rparasitic r=0.172
xw_vrect_rect VRECT vrect_rect Rparasitic r=0.042
xw_vrect_tap vrect_rect vrect_tap Rparasitic r=0.061
xw_vrect_limiter vrect_tap vrect_limiter Rparasitic r=0.371
xw_vrect_clamp vrect_tap vrect_clamp Rparasitic r=0.029
xw_vss_rect VSS vss_rect Rparasitic r=0.067
xw_vss_tap vss_rect vss_tap Rparasitic r=0.158
xw_vss_limiter vss_tap vss_limiter Rparasitic r=0.128
xw_vss_clamp vss_tap vss_clamp Rparasitic r=0.100
xw_vcore vcore_ldo VCORE Rparasitic r=5.34
xw_gate clamp_gate gate_limiter Rparasitic r=8.2
xc_la la_rect VSS cparasitic c=117f
xc_lb lb_rect VSS cparasitic c=127f
xc_vrect vrect_tap VSS cparasitic c=462f
xc_vcore VCORE VSS cparasitic c=152f
xc_vref VREF VSS cparasitic c=83f
xc_por_n POR_N VSS cparasitic c=18f
xc_ref_ok REF_OK VSS cparasitic c=50f
xc_test TEST VSS cparasitic c=50f
xc_trim0 TRIM0 VSS cparasitic c=33f
xc_trim1 TRIM1 VSS cparasitic c=32f
xc_trim2 TRIM2 VSS cparasitic c=33f
xc_trim3 TRIM3 VSS cparasitic c=34f
xc_trim4 TRIM4 VSS cparasitic c=36f
xc_gate clamp_gate VSS cparasitic c=17f
xc_en en VSS cparasitic c=89f
xc_enb enb VSS cparasitic c=86f
xc_run run VSS cparasitic c=95f
xc_runb runb VSS cparasitic c=96f
xc_ib_ldo ib_ldo VSS cparasitic c=55f
xc_ib_por ib_por VSS cparasitic c=34f
.ends cerap
