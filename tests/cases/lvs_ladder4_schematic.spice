* ladder4: hand-written LVS-form schematic for the gate CLI tests (tests/test_gate_cli_drc_lvs.py)
* 5 rppd (end dummies + 3 string segments), one select inverter, one transmission gate
.subckt ladder4 VREFP VREFN OUT0 SEL0 VDD VSS
RRDN VREFN VREFN VSS rppd w=1u l=2u
RRS0 VREFN T1 VSS rppd w=1u l=2u
RRS1 T1 T2 VSS rppd w=1u l=2u
RRS2 T2 VREFP VSS rppd w=1u l=2u
RRDP VREFP VREFP VSS rppd w=1u l=2u
MMIN0 SB0 SEL0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MMIP0 SB0 SEL0 VDD VDD sg13_lv_pmos w=1u l=0.13u
MMTN0 T1 SB0 OUT0 VSS sg13_lv_nmos w=1u l=0.13u
MMTP0 T1 SEL0 OUT0 VDD sg13_lv_pmos w=1u l=0.13u
.ends
