* Reference netlist of the 16-tap ladder (LVS form), written from the topology stated in
* issue 2, independently of ladder/netlister.py (no code shared): a shell loop written from
* that text produced the repetitive lines; the rules it follows are stated below.
* Names differ from the compiler's on purpose (tests compare after a canonical renaming).
*   string: S<k> from tap<k> to tap<k+1>, tap0 = REFLO, tap15 = REFHI; dummies DUMLO, DUMHI
*   channel c: inverter pair per bit b (a<c>b<b> -> abar<c>b<b>); level-0 gate for tap k
*   to node c<c>L1n<k/2>; level l gate j to c<c>L<l+1>n<j/2>; the last level drives OUT<c>
.subckt ref16 REFHI REFLO OUT0 OUT1 OUT2 OUT3 a0b0 a0b1 a0b2 a0b3 a1b0 a1b1 a1b2 a1b3 a2b0 a2b1 a2b2 a2b3 a3b0 a3b1 a3b2 a3b3 VDD VSS
RDUMLO REFLO REFLO VSS rppd w=1u l=2u
RS0 REFLO tap1 VSS rppd w=1u l=2u
RS1 tap1 tap2 VSS rppd w=1u l=2u
RS2 tap2 tap3 VSS rppd w=1u l=2u
RS3 tap3 tap4 VSS rppd w=1u l=2u
RS4 tap4 tap5 VSS rppd w=1u l=2u
RS5 tap5 tap6 VSS rppd w=1u l=2u
RS6 tap6 tap7 VSS rppd w=1u l=2u
RS7 tap7 tap8 VSS rppd w=1u l=2u
RS8 tap8 tap9 VSS rppd w=1u l=2u
RS9 tap9 tap10 VSS rppd w=1u l=2u
RS10 tap10 tap11 VSS rppd w=1u l=2u
RS11 tap11 tap12 VSS rppd w=1u l=2u
RS12 tap12 tap13 VSS rppd w=1u l=2u
RS13 tap13 tap14 VSS rppd w=1u l=2u
RS14 tap14 REFHI VSS rppd w=1u l=2u
RDUMHI REFHI REFHI VSS rppd w=1u l=2u
MINVN00 abar0b0 a0b0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MINVP00 abar0b0 a0b0 VDD VDD sg13_lv_pmos w=1u l=0.13u
MINVN01 abar0b1 a0b1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MINVP01 abar0b1 a0b1 VDD VDD sg13_lv_pmos w=1u l=0.13u
MINVN02 abar0b2 a0b2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MINVP02 abar0b2 a0b2 VDD VDD sg13_lv_pmos w=1u l=0.13u
MINVN03 abar0b3 a0b3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MINVP03 abar0b3 a0b3 VDD VDD sg13_lv_pmos w=1u l=0.13u
MN_c0_l0_0 REFLO abar0b0 c0L1n0 VSS sg13_lv_nmos w=1u l=0.13u
MP_c0_l0_0 REFLO a0b0 c0L1n0 VDD sg13_lv_pmos w=1u l=0.13u
MN_c0_l0_1 tap1 a0b0 c0L1n0 VSS sg13_lv_nmos w=1u l=0.13u
MP_c0_l0_1 tap1 abar0b0 c0L1n0 VDD sg13_lv_pmos w=1u l=0.13u
MN_c0_l0_2 tap2 abar0b0 c0L1n1 VSS sg13_lv_nmos w=1u l=0.13u
MP_c0_l0_2 tap2 a0b0 c0L1n1 VDD sg13_lv_pmos w=1u l=0.13u
MN_c0_l0_3 tap3 a0b0 c0L1n1 VSS sg13_lv_nmos w=1u l=0.13u
MP_c0_l0_3 tap3 abar0b0 c0L1n1 VDD sg13_lv_pmos w=1u l=0.13u
MN_c0_l0_4 tap4 abar0b0 c0L1n2 VSS sg13_lv_nmos w=1u l=0.13u
MP_c0_l0_4 tap4 a0b0 c0L1n2 VDD sg13_lv_pmos w=1u l=0.13u
MN_c0_l0_5 tap5 a0b0 c0L1n2 VSS sg13_lv_nmos w=1u l=0.13u
MP_c0_l0_5 tap5 abar0b0 c0L1n2 VDD sg13_lv_pmos w=1u l=0.13u
MN_c0_l0_6 tap6 abar0b0 c0L1n3 VSS sg13_lv_nmos w=1u l=0.13u
MP_c0_l0_6 tap6 a0b0 c0L1n3 VDD sg13_lv_pmos w=1u l=0.13u
MN_c0_l0_7 tap7 a0b0 c0L1n3 VSS sg13_lv_nmos w=1u l=0.13u
MP_c0_l0_7 tap7 abar0b0 c0L1n3 VDD sg13_lv_pmos w=1u l=0.13u
MN_c0_l0_8 tap8 abar0b0 c0L1n4 VSS sg13_lv_nmos w=1u l=0.13u
MP_c0_l0_8 tap8 a0b0 c0L1n4 VDD sg13_lv_pmos w=1u l=0.13u
MN_c0_l0_9 tap9 a0b0 c0L1n4 VSS sg13_lv_nmos w=1u l=0.13u
MP_c0_l0_9 tap9 abar0b0 c0L1n4 VDD sg13_lv_pmos w=1u l=0.13u
MN_c0_l0_10 tap10 abar0b0 c0L1n5 VSS sg13_lv_nmos w=1u l=0.13u
MP_c0_l0_10 tap10 a0b0 c0L1n5 VDD sg13_lv_pmos w=1u l=0.13u
MN_c0_l0_11 tap11 a0b0 c0L1n5 VSS sg13_lv_nmos w=1u l=0.13u
MP_c0_l0_11 tap11 abar0b0 c0L1n5 VDD sg13_lv_pmos w=1u l=0.13u
MN_c0_l0_12 tap12 abar0b0 c0L1n6 VSS sg13_lv_nmos w=1u l=0.13u
MP_c0_l0_12 tap12 a0b0 c0L1n6 VDD sg13_lv_pmos w=1u l=0.13u
MN_c0_l0_13 tap13 a0b0 c0L1n6 VSS sg13_lv_nmos w=1u l=0.13u
MP_c0_l0_13 tap13 abar0b0 c0L1n6 VDD sg13_lv_pmos w=1u l=0.13u
MN_c0_l0_14 tap14 abar0b0 c0L1n7 VSS sg13_lv_nmos w=1u l=0.13u
MP_c0_l0_14 tap14 a0b0 c0L1n7 VDD sg13_lv_pmos w=1u l=0.13u
MN_c0_l0_15 REFHI a0b0 c0L1n7 VSS sg13_lv_nmos w=1u l=0.13u
MP_c0_l0_15 REFHI abar0b0 c0L1n7 VDD sg13_lv_pmos w=1u l=0.13u
MN_c0_l1_0 c0L1n0 abar0b1 c0L2n0 VSS sg13_lv_nmos w=1u l=0.13u
MP_c0_l1_0 c0L1n0 a0b1 c0L2n0 VDD sg13_lv_pmos w=1u l=0.13u
MN_c0_l1_1 c0L1n1 a0b1 c0L2n0 VSS sg13_lv_nmos w=1u l=0.13u
MP_c0_l1_1 c0L1n1 abar0b1 c0L2n0 VDD sg13_lv_pmos w=1u l=0.13u
MN_c0_l1_2 c0L1n2 abar0b1 c0L2n1 VSS sg13_lv_nmos w=1u l=0.13u
MP_c0_l1_2 c0L1n2 a0b1 c0L2n1 VDD sg13_lv_pmos w=1u l=0.13u
MN_c0_l1_3 c0L1n3 a0b1 c0L2n1 VSS sg13_lv_nmos w=1u l=0.13u
MP_c0_l1_3 c0L1n3 abar0b1 c0L2n1 VDD sg13_lv_pmos w=1u l=0.13u
MN_c0_l1_4 c0L1n4 abar0b1 c0L2n2 VSS sg13_lv_nmos w=1u l=0.13u
MP_c0_l1_4 c0L1n4 a0b1 c0L2n2 VDD sg13_lv_pmos w=1u l=0.13u
MN_c0_l1_5 c0L1n5 a0b1 c0L2n2 VSS sg13_lv_nmos w=1u l=0.13u
MP_c0_l1_5 c0L1n5 abar0b1 c0L2n2 VDD sg13_lv_pmos w=1u l=0.13u
MN_c0_l1_6 c0L1n6 abar0b1 c0L2n3 VSS sg13_lv_nmos w=1u l=0.13u
MP_c0_l1_6 c0L1n6 a0b1 c0L2n3 VDD sg13_lv_pmos w=1u l=0.13u
MN_c0_l1_7 c0L1n7 a0b1 c0L2n3 VSS sg13_lv_nmos w=1u l=0.13u
MP_c0_l1_7 c0L1n7 abar0b1 c0L2n3 VDD sg13_lv_pmos w=1u l=0.13u
MN_c0_l2_0 c0L2n0 abar0b2 c0L3n0 VSS sg13_lv_nmos w=1u l=0.13u
MP_c0_l2_0 c0L2n0 a0b2 c0L3n0 VDD sg13_lv_pmos w=1u l=0.13u
MN_c0_l2_1 c0L2n1 a0b2 c0L3n0 VSS sg13_lv_nmos w=1u l=0.13u
MP_c0_l2_1 c0L2n1 abar0b2 c0L3n0 VDD sg13_lv_pmos w=1u l=0.13u
MN_c0_l2_2 c0L2n2 abar0b2 c0L3n1 VSS sg13_lv_nmos w=1u l=0.13u
MP_c0_l2_2 c0L2n2 a0b2 c0L3n1 VDD sg13_lv_pmos w=1u l=0.13u
MN_c0_l2_3 c0L2n3 a0b2 c0L3n1 VSS sg13_lv_nmos w=1u l=0.13u
MP_c0_l2_3 c0L2n3 abar0b2 c0L3n1 VDD sg13_lv_pmos w=1u l=0.13u
MN_c0_l3_0 c0L3n0 abar0b3 OUT0 VSS sg13_lv_nmos w=1u l=0.13u
MP_c0_l3_0 c0L3n0 a0b3 OUT0 VDD sg13_lv_pmos w=1u l=0.13u
MN_c0_l3_1 c0L3n1 a0b3 OUT0 VSS sg13_lv_nmos w=1u l=0.13u
MP_c0_l3_1 c0L3n1 abar0b3 OUT0 VDD sg13_lv_pmos w=1u l=0.13u
MINVN10 abar1b0 a1b0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MINVP10 abar1b0 a1b0 VDD VDD sg13_lv_pmos w=1u l=0.13u
MINVN11 abar1b1 a1b1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MINVP11 abar1b1 a1b1 VDD VDD sg13_lv_pmos w=1u l=0.13u
MINVN12 abar1b2 a1b2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MINVP12 abar1b2 a1b2 VDD VDD sg13_lv_pmos w=1u l=0.13u
MINVN13 abar1b3 a1b3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MINVP13 abar1b3 a1b3 VDD VDD sg13_lv_pmos w=1u l=0.13u
MN_c1_l0_0 REFLO abar1b0 c1L1n0 VSS sg13_lv_nmos w=1u l=0.13u
MP_c1_l0_0 REFLO a1b0 c1L1n0 VDD sg13_lv_pmos w=1u l=0.13u
MN_c1_l0_1 tap1 a1b0 c1L1n0 VSS sg13_lv_nmos w=1u l=0.13u
MP_c1_l0_1 tap1 abar1b0 c1L1n0 VDD sg13_lv_pmos w=1u l=0.13u
MN_c1_l0_2 tap2 abar1b0 c1L1n1 VSS sg13_lv_nmos w=1u l=0.13u
MP_c1_l0_2 tap2 a1b0 c1L1n1 VDD sg13_lv_pmos w=1u l=0.13u
MN_c1_l0_3 tap3 a1b0 c1L1n1 VSS sg13_lv_nmos w=1u l=0.13u
MP_c1_l0_3 tap3 abar1b0 c1L1n1 VDD sg13_lv_pmos w=1u l=0.13u
MN_c1_l0_4 tap4 abar1b0 c1L1n2 VSS sg13_lv_nmos w=1u l=0.13u
MP_c1_l0_4 tap4 a1b0 c1L1n2 VDD sg13_lv_pmos w=1u l=0.13u
MN_c1_l0_5 tap5 a1b0 c1L1n2 VSS sg13_lv_nmos w=1u l=0.13u
MP_c1_l0_5 tap5 abar1b0 c1L1n2 VDD sg13_lv_pmos w=1u l=0.13u
MN_c1_l0_6 tap6 abar1b0 c1L1n3 VSS sg13_lv_nmos w=1u l=0.13u
MP_c1_l0_6 tap6 a1b0 c1L1n3 VDD sg13_lv_pmos w=1u l=0.13u
MN_c1_l0_7 tap7 a1b0 c1L1n3 VSS sg13_lv_nmos w=1u l=0.13u
MP_c1_l0_7 tap7 abar1b0 c1L1n3 VDD sg13_lv_pmos w=1u l=0.13u
MN_c1_l0_8 tap8 abar1b0 c1L1n4 VSS sg13_lv_nmos w=1u l=0.13u
MP_c1_l0_8 tap8 a1b0 c1L1n4 VDD sg13_lv_pmos w=1u l=0.13u
MN_c1_l0_9 tap9 a1b0 c1L1n4 VSS sg13_lv_nmos w=1u l=0.13u
MP_c1_l0_9 tap9 abar1b0 c1L1n4 VDD sg13_lv_pmos w=1u l=0.13u
MN_c1_l0_10 tap10 abar1b0 c1L1n5 VSS sg13_lv_nmos w=1u l=0.13u
MP_c1_l0_10 tap10 a1b0 c1L1n5 VDD sg13_lv_pmos w=1u l=0.13u
MN_c1_l0_11 tap11 a1b0 c1L1n5 VSS sg13_lv_nmos w=1u l=0.13u
MP_c1_l0_11 tap11 abar1b0 c1L1n5 VDD sg13_lv_pmos w=1u l=0.13u
MN_c1_l0_12 tap12 abar1b0 c1L1n6 VSS sg13_lv_nmos w=1u l=0.13u
MP_c1_l0_12 tap12 a1b0 c1L1n6 VDD sg13_lv_pmos w=1u l=0.13u
MN_c1_l0_13 tap13 a1b0 c1L1n6 VSS sg13_lv_nmos w=1u l=0.13u
MP_c1_l0_13 tap13 abar1b0 c1L1n6 VDD sg13_lv_pmos w=1u l=0.13u
MN_c1_l0_14 tap14 abar1b0 c1L1n7 VSS sg13_lv_nmos w=1u l=0.13u
MP_c1_l0_14 tap14 a1b0 c1L1n7 VDD sg13_lv_pmos w=1u l=0.13u
MN_c1_l0_15 REFHI a1b0 c1L1n7 VSS sg13_lv_nmos w=1u l=0.13u
MP_c1_l0_15 REFHI abar1b0 c1L1n7 VDD sg13_lv_pmos w=1u l=0.13u
MN_c1_l1_0 c1L1n0 abar1b1 c1L2n0 VSS sg13_lv_nmos w=1u l=0.13u
MP_c1_l1_0 c1L1n0 a1b1 c1L2n0 VDD sg13_lv_pmos w=1u l=0.13u
MN_c1_l1_1 c1L1n1 a1b1 c1L2n0 VSS sg13_lv_nmos w=1u l=0.13u
MP_c1_l1_1 c1L1n1 abar1b1 c1L2n0 VDD sg13_lv_pmos w=1u l=0.13u
MN_c1_l1_2 c1L1n2 abar1b1 c1L2n1 VSS sg13_lv_nmos w=1u l=0.13u
MP_c1_l1_2 c1L1n2 a1b1 c1L2n1 VDD sg13_lv_pmos w=1u l=0.13u
MN_c1_l1_3 c1L1n3 a1b1 c1L2n1 VSS sg13_lv_nmos w=1u l=0.13u
MP_c1_l1_3 c1L1n3 abar1b1 c1L2n1 VDD sg13_lv_pmos w=1u l=0.13u
MN_c1_l1_4 c1L1n4 abar1b1 c1L2n2 VSS sg13_lv_nmos w=1u l=0.13u
MP_c1_l1_4 c1L1n4 a1b1 c1L2n2 VDD sg13_lv_pmos w=1u l=0.13u
MN_c1_l1_5 c1L1n5 a1b1 c1L2n2 VSS sg13_lv_nmos w=1u l=0.13u
MP_c1_l1_5 c1L1n5 abar1b1 c1L2n2 VDD sg13_lv_pmos w=1u l=0.13u
MN_c1_l1_6 c1L1n6 abar1b1 c1L2n3 VSS sg13_lv_nmos w=1u l=0.13u
MP_c1_l1_6 c1L1n6 a1b1 c1L2n3 VDD sg13_lv_pmos w=1u l=0.13u
MN_c1_l1_7 c1L1n7 a1b1 c1L2n3 VSS sg13_lv_nmos w=1u l=0.13u
MP_c1_l1_7 c1L1n7 abar1b1 c1L2n3 VDD sg13_lv_pmos w=1u l=0.13u
MN_c1_l2_0 c1L2n0 abar1b2 c1L3n0 VSS sg13_lv_nmos w=1u l=0.13u
MP_c1_l2_0 c1L2n0 a1b2 c1L3n0 VDD sg13_lv_pmos w=1u l=0.13u
MN_c1_l2_1 c1L2n1 a1b2 c1L3n0 VSS sg13_lv_nmos w=1u l=0.13u
MP_c1_l2_1 c1L2n1 abar1b2 c1L3n0 VDD sg13_lv_pmos w=1u l=0.13u
MN_c1_l2_2 c1L2n2 abar1b2 c1L3n1 VSS sg13_lv_nmos w=1u l=0.13u
MP_c1_l2_2 c1L2n2 a1b2 c1L3n1 VDD sg13_lv_pmos w=1u l=0.13u
MN_c1_l2_3 c1L2n3 a1b2 c1L3n1 VSS sg13_lv_nmos w=1u l=0.13u
MP_c1_l2_3 c1L2n3 abar1b2 c1L3n1 VDD sg13_lv_pmos w=1u l=0.13u
MN_c1_l3_0 c1L3n0 abar1b3 OUT1 VSS sg13_lv_nmos w=1u l=0.13u
MP_c1_l3_0 c1L3n0 a1b3 OUT1 VDD sg13_lv_pmos w=1u l=0.13u
MN_c1_l3_1 c1L3n1 a1b3 OUT1 VSS sg13_lv_nmos w=1u l=0.13u
MP_c1_l3_1 c1L3n1 abar1b3 OUT1 VDD sg13_lv_pmos w=1u l=0.13u
MINVN20 abar2b0 a2b0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MINVP20 abar2b0 a2b0 VDD VDD sg13_lv_pmos w=1u l=0.13u
MINVN21 abar2b1 a2b1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MINVP21 abar2b1 a2b1 VDD VDD sg13_lv_pmos w=1u l=0.13u
MINVN22 abar2b2 a2b2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MINVP22 abar2b2 a2b2 VDD VDD sg13_lv_pmos w=1u l=0.13u
MINVN23 abar2b3 a2b3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MINVP23 abar2b3 a2b3 VDD VDD sg13_lv_pmos w=1u l=0.13u
MN_c2_l0_0 REFLO abar2b0 c2L1n0 VSS sg13_lv_nmos w=1u l=0.13u
MP_c2_l0_0 REFLO a2b0 c2L1n0 VDD sg13_lv_pmos w=1u l=0.13u
MN_c2_l0_1 tap1 a2b0 c2L1n0 VSS sg13_lv_nmos w=1u l=0.13u
MP_c2_l0_1 tap1 abar2b0 c2L1n0 VDD sg13_lv_pmos w=1u l=0.13u
MN_c2_l0_2 tap2 abar2b0 c2L1n1 VSS sg13_lv_nmos w=1u l=0.13u
MP_c2_l0_2 tap2 a2b0 c2L1n1 VDD sg13_lv_pmos w=1u l=0.13u
MN_c2_l0_3 tap3 a2b0 c2L1n1 VSS sg13_lv_nmos w=1u l=0.13u
MP_c2_l0_3 tap3 abar2b0 c2L1n1 VDD sg13_lv_pmos w=1u l=0.13u
MN_c2_l0_4 tap4 abar2b0 c2L1n2 VSS sg13_lv_nmos w=1u l=0.13u
MP_c2_l0_4 tap4 a2b0 c2L1n2 VDD sg13_lv_pmos w=1u l=0.13u
MN_c2_l0_5 tap5 a2b0 c2L1n2 VSS sg13_lv_nmos w=1u l=0.13u
MP_c2_l0_5 tap5 abar2b0 c2L1n2 VDD sg13_lv_pmos w=1u l=0.13u
MN_c2_l0_6 tap6 abar2b0 c2L1n3 VSS sg13_lv_nmos w=1u l=0.13u
MP_c2_l0_6 tap6 a2b0 c2L1n3 VDD sg13_lv_pmos w=1u l=0.13u
MN_c2_l0_7 tap7 a2b0 c2L1n3 VSS sg13_lv_nmos w=1u l=0.13u
MP_c2_l0_7 tap7 abar2b0 c2L1n3 VDD sg13_lv_pmos w=1u l=0.13u
MN_c2_l0_8 tap8 abar2b0 c2L1n4 VSS sg13_lv_nmos w=1u l=0.13u
MP_c2_l0_8 tap8 a2b0 c2L1n4 VDD sg13_lv_pmos w=1u l=0.13u
MN_c2_l0_9 tap9 a2b0 c2L1n4 VSS sg13_lv_nmos w=1u l=0.13u
MP_c2_l0_9 tap9 abar2b0 c2L1n4 VDD sg13_lv_pmos w=1u l=0.13u
MN_c2_l0_10 tap10 abar2b0 c2L1n5 VSS sg13_lv_nmos w=1u l=0.13u
MP_c2_l0_10 tap10 a2b0 c2L1n5 VDD sg13_lv_pmos w=1u l=0.13u
MN_c2_l0_11 tap11 a2b0 c2L1n5 VSS sg13_lv_nmos w=1u l=0.13u
MP_c2_l0_11 tap11 abar2b0 c2L1n5 VDD sg13_lv_pmos w=1u l=0.13u
MN_c2_l0_12 tap12 abar2b0 c2L1n6 VSS sg13_lv_nmos w=1u l=0.13u
MP_c2_l0_12 tap12 a2b0 c2L1n6 VDD sg13_lv_pmos w=1u l=0.13u
MN_c2_l0_13 tap13 a2b0 c2L1n6 VSS sg13_lv_nmos w=1u l=0.13u
MP_c2_l0_13 tap13 abar2b0 c2L1n6 VDD sg13_lv_pmos w=1u l=0.13u
MN_c2_l0_14 tap14 abar2b0 c2L1n7 VSS sg13_lv_nmos w=1u l=0.13u
MP_c2_l0_14 tap14 a2b0 c2L1n7 VDD sg13_lv_pmos w=1u l=0.13u
MN_c2_l0_15 REFHI a2b0 c2L1n7 VSS sg13_lv_nmos w=1u l=0.13u
MP_c2_l0_15 REFHI abar2b0 c2L1n7 VDD sg13_lv_pmos w=1u l=0.13u
MN_c2_l1_0 c2L1n0 abar2b1 c2L2n0 VSS sg13_lv_nmos w=1u l=0.13u
MP_c2_l1_0 c2L1n0 a2b1 c2L2n0 VDD sg13_lv_pmos w=1u l=0.13u
MN_c2_l1_1 c2L1n1 a2b1 c2L2n0 VSS sg13_lv_nmos w=1u l=0.13u
MP_c2_l1_1 c2L1n1 abar2b1 c2L2n0 VDD sg13_lv_pmos w=1u l=0.13u
MN_c2_l1_2 c2L1n2 abar2b1 c2L2n1 VSS sg13_lv_nmos w=1u l=0.13u
MP_c2_l1_2 c2L1n2 a2b1 c2L2n1 VDD sg13_lv_pmos w=1u l=0.13u
MN_c2_l1_3 c2L1n3 a2b1 c2L2n1 VSS sg13_lv_nmos w=1u l=0.13u
MP_c2_l1_3 c2L1n3 abar2b1 c2L2n1 VDD sg13_lv_pmos w=1u l=0.13u
MN_c2_l1_4 c2L1n4 abar2b1 c2L2n2 VSS sg13_lv_nmos w=1u l=0.13u
MP_c2_l1_4 c2L1n4 a2b1 c2L2n2 VDD sg13_lv_pmos w=1u l=0.13u
MN_c2_l1_5 c2L1n5 a2b1 c2L2n2 VSS sg13_lv_nmos w=1u l=0.13u
MP_c2_l1_5 c2L1n5 abar2b1 c2L2n2 VDD sg13_lv_pmos w=1u l=0.13u
MN_c2_l1_6 c2L1n6 abar2b1 c2L2n3 VSS sg13_lv_nmos w=1u l=0.13u
MP_c2_l1_6 c2L1n6 a2b1 c2L2n3 VDD sg13_lv_pmos w=1u l=0.13u
MN_c2_l1_7 c2L1n7 a2b1 c2L2n3 VSS sg13_lv_nmos w=1u l=0.13u
MP_c2_l1_7 c2L1n7 abar2b1 c2L2n3 VDD sg13_lv_pmos w=1u l=0.13u
MN_c2_l2_0 c2L2n0 abar2b2 c2L3n0 VSS sg13_lv_nmos w=1u l=0.13u
MP_c2_l2_0 c2L2n0 a2b2 c2L3n0 VDD sg13_lv_pmos w=1u l=0.13u
MN_c2_l2_1 c2L2n1 a2b2 c2L3n0 VSS sg13_lv_nmos w=1u l=0.13u
MP_c2_l2_1 c2L2n1 abar2b2 c2L3n0 VDD sg13_lv_pmos w=1u l=0.13u
MN_c2_l2_2 c2L2n2 abar2b2 c2L3n1 VSS sg13_lv_nmos w=1u l=0.13u
MP_c2_l2_2 c2L2n2 a2b2 c2L3n1 VDD sg13_lv_pmos w=1u l=0.13u
MN_c2_l2_3 c2L2n3 a2b2 c2L3n1 VSS sg13_lv_nmos w=1u l=0.13u
MP_c2_l2_3 c2L2n3 abar2b2 c2L3n1 VDD sg13_lv_pmos w=1u l=0.13u
MN_c2_l3_0 c2L3n0 abar2b3 OUT2 VSS sg13_lv_nmos w=1u l=0.13u
MP_c2_l3_0 c2L3n0 a2b3 OUT2 VDD sg13_lv_pmos w=1u l=0.13u
MN_c2_l3_1 c2L3n1 a2b3 OUT2 VSS sg13_lv_nmos w=1u l=0.13u
MP_c2_l3_1 c2L3n1 abar2b3 OUT2 VDD sg13_lv_pmos w=1u l=0.13u
MINVN30 abar3b0 a3b0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MINVP30 abar3b0 a3b0 VDD VDD sg13_lv_pmos w=1u l=0.13u
MINVN31 abar3b1 a3b1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MINVP31 abar3b1 a3b1 VDD VDD sg13_lv_pmos w=1u l=0.13u
MINVN32 abar3b2 a3b2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MINVP32 abar3b2 a3b2 VDD VDD sg13_lv_pmos w=1u l=0.13u
MINVN33 abar3b3 a3b3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MINVP33 abar3b3 a3b3 VDD VDD sg13_lv_pmos w=1u l=0.13u
MN_c3_l0_0 REFLO abar3b0 c3L1n0 VSS sg13_lv_nmos w=1u l=0.13u
MP_c3_l0_0 REFLO a3b0 c3L1n0 VDD sg13_lv_pmos w=1u l=0.13u
MN_c3_l0_1 tap1 a3b0 c3L1n0 VSS sg13_lv_nmos w=1u l=0.13u
MP_c3_l0_1 tap1 abar3b0 c3L1n0 VDD sg13_lv_pmos w=1u l=0.13u
MN_c3_l0_2 tap2 abar3b0 c3L1n1 VSS sg13_lv_nmos w=1u l=0.13u
MP_c3_l0_2 tap2 a3b0 c3L1n1 VDD sg13_lv_pmos w=1u l=0.13u
MN_c3_l0_3 tap3 a3b0 c3L1n1 VSS sg13_lv_nmos w=1u l=0.13u
MP_c3_l0_3 tap3 abar3b0 c3L1n1 VDD sg13_lv_pmos w=1u l=0.13u
MN_c3_l0_4 tap4 abar3b0 c3L1n2 VSS sg13_lv_nmos w=1u l=0.13u
MP_c3_l0_4 tap4 a3b0 c3L1n2 VDD sg13_lv_pmos w=1u l=0.13u
MN_c3_l0_5 tap5 a3b0 c3L1n2 VSS sg13_lv_nmos w=1u l=0.13u
MP_c3_l0_5 tap5 abar3b0 c3L1n2 VDD sg13_lv_pmos w=1u l=0.13u
MN_c3_l0_6 tap6 abar3b0 c3L1n3 VSS sg13_lv_nmos w=1u l=0.13u
MP_c3_l0_6 tap6 a3b0 c3L1n3 VDD sg13_lv_pmos w=1u l=0.13u
MN_c3_l0_7 tap7 a3b0 c3L1n3 VSS sg13_lv_nmos w=1u l=0.13u
MP_c3_l0_7 tap7 abar3b0 c3L1n3 VDD sg13_lv_pmos w=1u l=0.13u
MN_c3_l0_8 tap8 abar3b0 c3L1n4 VSS sg13_lv_nmos w=1u l=0.13u
MP_c3_l0_8 tap8 a3b0 c3L1n4 VDD sg13_lv_pmos w=1u l=0.13u
MN_c3_l0_9 tap9 a3b0 c3L1n4 VSS sg13_lv_nmos w=1u l=0.13u
MP_c3_l0_9 tap9 abar3b0 c3L1n4 VDD sg13_lv_pmos w=1u l=0.13u
MN_c3_l0_10 tap10 abar3b0 c3L1n5 VSS sg13_lv_nmos w=1u l=0.13u
MP_c3_l0_10 tap10 a3b0 c3L1n5 VDD sg13_lv_pmos w=1u l=0.13u
MN_c3_l0_11 tap11 a3b0 c3L1n5 VSS sg13_lv_nmos w=1u l=0.13u
MP_c3_l0_11 tap11 abar3b0 c3L1n5 VDD sg13_lv_pmos w=1u l=0.13u
MN_c3_l0_12 tap12 abar3b0 c3L1n6 VSS sg13_lv_nmos w=1u l=0.13u
MP_c3_l0_12 tap12 a3b0 c3L1n6 VDD sg13_lv_pmos w=1u l=0.13u
MN_c3_l0_13 tap13 a3b0 c3L1n6 VSS sg13_lv_nmos w=1u l=0.13u
MP_c3_l0_13 tap13 abar3b0 c3L1n6 VDD sg13_lv_pmos w=1u l=0.13u
MN_c3_l0_14 tap14 abar3b0 c3L1n7 VSS sg13_lv_nmos w=1u l=0.13u
MP_c3_l0_14 tap14 a3b0 c3L1n7 VDD sg13_lv_pmos w=1u l=0.13u
MN_c3_l0_15 REFHI a3b0 c3L1n7 VSS sg13_lv_nmos w=1u l=0.13u
MP_c3_l0_15 REFHI abar3b0 c3L1n7 VDD sg13_lv_pmos w=1u l=0.13u
MN_c3_l1_0 c3L1n0 abar3b1 c3L2n0 VSS sg13_lv_nmos w=1u l=0.13u
MP_c3_l1_0 c3L1n0 a3b1 c3L2n0 VDD sg13_lv_pmos w=1u l=0.13u
MN_c3_l1_1 c3L1n1 a3b1 c3L2n0 VSS sg13_lv_nmos w=1u l=0.13u
MP_c3_l1_1 c3L1n1 abar3b1 c3L2n0 VDD sg13_lv_pmos w=1u l=0.13u
MN_c3_l1_2 c3L1n2 abar3b1 c3L2n1 VSS sg13_lv_nmos w=1u l=0.13u
MP_c3_l1_2 c3L1n2 a3b1 c3L2n1 VDD sg13_lv_pmos w=1u l=0.13u
MN_c3_l1_3 c3L1n3 a3b1 c3L2n1 VSS sg13_lv_nmos w=1u l=0.13u
MP_c3_l1_3 c3L1n3 abar3b1 c3L2n1 VDD sg13_lv_pmos w=1u l=0.13u
MN_c3_l1_4 c3L1n4 abar3b1 c3L2n2 VSS sg13_lv_nmos w=1u l=0.13u
MP_c3_l1_4 c3L1n4 a3b1 c3L2n2 VDD sg13_lv_pmos w=1u l=0.13u
MN_c3_l1_5 c3L1n5 a3b1 c3L2n2 VSS sg13_lv_nmos w=1u l=0.13u
MP_c3_l1_5 c3L1n5 abar3b1 c3L2n2 VDD sg13_lv_pmos w=1u l=0.13u
MN_c3_l1_6 c3L1n6 abar3b1 c3L2n3 VSS sg13_lv_nmos w=1u l=0.13u
MP_c3_l1_6 c3L1n6 a3b1 c3L2n3 VDD sg13_lv_pmos w=1u l=0.13u
MN_c3_l1_7 c3L1n7 a3b1 c3L2n3 VSS sg13_lv_nmos w=1u l=0.13u
MP_c3_l1_7 c3L1n7 abar3b1 c3L2n3 VDD sg13_lv_pmos w=1u l=0.13u
MN_c3_l2_0 c3L2n0 abar3b2 c3L3n0 VSS sg13_lv_nmos w=1u l=0.13u
MP_c3_l2_0 c3L2n0 a3b2 c3L3n0 VDD sg13_lv_pmos w=1u l=0.13u
MN_c3_l2_1 c3L2n1 a3b2 c3L3n0 VSS sg13_lv_nmos w=1u l=0.13u
MP_c3_l2_1 c3L2n1 abar3b2 c3L3n0 VDD sg13_lv_pmos w=1u l=0.13u
MN_c3_l2_2 c3L2n2 abar3b2 c3L3n1 VSS sg13_lv_nmos w=1u l=0.13u
MP_c3_l2_2 c3L2n2 a3b2 c3L3n1 VDD sg13_lv_pmos w=1u l=0.13u
MN_c3_l2_3 c3L2n3 a3b2 c3L3n1 VSS sg13_lv_nmos w=1u l=0.13u
MP_c3_l2_3 c3L2n3 abar3b2 c3L3n1 VDD sg13_lv_pmos w=1u l=0.13u
MN_c3_l3_0 c3L3n0 abar3b3 OUT3 VSS sg13_lv_nmos w=1u l=0.13u
MP_c3_l3_0 c3L3n0 a3b3 OUT3 VDD sg13_lv_pmos w=1u l=0.13u
MN_c3_l3_1 c3L3n1 a3b3 OUT3 VSS sg13_lv_nmos w=1u l=0.13u
MP_c3_l3_1 c3L3n1 abar3b3 OUT3 VDD sg13_lv_pmos w=1u l=0.13u
.ends ref16
