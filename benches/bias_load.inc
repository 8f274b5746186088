* Column load on the bias outputs
* Together with the monitor branches below this makes 16 VAMP gates (15 receptor sources
* and the monitor), 25 VBP gates and 10 VBN gates.
.subckt column_load VDDA VSS VAMP VBP VBN DAMP DBP DBN
XA1 DAMP VAMP VDDA VDDA sg13_hv_pmos w=10u l=20u
XA2 DAMP VAMP VDDA VDDA sg13_hv_pmos w=10u l=20u
XA3 DAMP VAMP VDDA VDDA sg13_hv_pmos w=10u l=20u
XA4 DAMP VAMP VDDA VDDA sg13_hv_pmos w=10u l=20u
XA5 DAMP VAMP VDDA VDDA sg13_hv_pmos w=10u l=20u
XA6 DAMP VAMP VDDA VDDA sg13_hv_pmos w=10u l=20u
XA7 DAMP VAMP VDDA VDDA sg13_hv_pmos w=10u l=20u
XA8 DAMP VAMP VDDA VDDA sg13_hv_pmos w=10u l=20u
XA9 DAMP VAMP VDDA VDDA sg13_hv_pmos w=10u l=20u
XA10 DAMP VAMP VDDA VDDA sg13_hv_pmos w=10u l=20u
XA11 DAMP VAMP VDDA VDDA sg13_hv_pmos w=10u l=20u
XA12 DAMP VAMP VDDA VDDA sg13_hv_pmos w=10u l=20u
XA13 DAMP VAMP VDDA VDDA sg13_hv_pmos w=10u l=20u
XA14 DAMP VAMP VDDA VDDA sg13_hv_pmos w=10u l=20u
XA15 DAMP VAMP VDDA VDDA sg13_hv_pmos w=10u l=20u
XWA VAMP VSS cparasitic c=200f

XP1 DBP VBP VDDA VDDA sg13_hv_pmos w=2u l=4u
XP2 DBP VBP VDDA VDDA sg13_hv_pmos w=2u l=4u
XP3 DBP VBP VDDA VDDA sg13_hv_pmos w=2u l=4u
XP4 DBP VBP VDDA VDDA sg13_hv_pmos w=2u l=4u
XP5 DBP VBP VDDA VDDA sg13_hv_pmos w=2u l=4u
XP6 DBP VBP VDDA VDDA sg13_hv_pmos w=2u l=4u
XP7 DBP VBP VDDA VDDA sg13_hv_pmos w=2u l=4u
XP8 DBP VBP VDDA VDDA sg13_hv_pmos w=2u l=4u
XP9 DBP VBP VDDA VDDA sg13_hv_pmos w=2u l=4u
XP10 DBP VBP VDDA VDDA sg13_hv_pmos w=2u l=4u
XP11 DBP VBP VDDA VDDA sg13_hv_pmos w=2u l=4u
XP12 DBP VBP VDDA VDDA sg13_hv_pmos w=2u l=4u
XP13 DBP VBP VDDA VDDA sg13_hv_pmos w=2u l=4u
XP14 DBP VBP VDDA VDDA sg13_hv_pmos w=2u l=4u
XP15 DBP VBP VDDA VDDA sg13_hv_pmos w=2u l=4u
XP16 DBP VBP VDDA VDDA sg13_hv_pmos w=2u l=4u
XP17 DBP VBP VDDA VDDA sg13_hv_pmos w=2u l=4u
XP18 DBP VBP VDDA VDDA sg13_hv_pmos w=2u l=4u
XP19 DBP VBP VDDA VDDA sg13_hv_pmos w=2u l=4u
XP20 DBP VBP VDDA VDDA sg13_hv_pmos w=2u l=4u
XP21 DBP VBP VDDA VDDA sg13_hv_pmos w=2u l=4u
XP22 DBP VBP VDDA VDDA sg13_hv_pmos w=2u l=4u
XP23 DBP VBP VDDA VDDA sg13_hv_pmos w=2u l=4u
XP24 DBP VBP VDDA VDDA sg13_hv_pmos w=2u l=4u
XWP VBP VSS cparasitic c=200f

XN1 DBN VBN VSS VSS sg13_hv_nmos w=2u l=4u
XN2 DBN VBN VSS VSS sg13_hv_nmos w=2u l=4u
XN3 DBN VBN VSS VSS sg13_hv_nmos w=2u l=4u
XN4 DBN VBN VSS VSS sg13_hv_nmos w=2u l=4u
XN5 DBN VBN VSS VSS sg13_hv_nmos w=2u l=4u
XN6 DBN VBN VSS VSS sg13_hv_nmos w=2u l=4u
XN7 DBN VBN VSS VSS sg13_hv_nmos w=2u l=4u
XN8 DBN VBN VSS VSS sg13_hv_nmos w=2u l=4u
XN9 DBN VBN VSS VSS sg13_hv_nmos w=2u l=4u
XWN VBN VSS cparasitic c=50f
.ends column_load
