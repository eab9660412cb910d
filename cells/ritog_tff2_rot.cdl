* ritog_tff2_rot.cdl  Static toggle divider, master and slave rows
* ==============================================================
* The circuit of ritog_tff2, with the slave in the row above the master,
* turned by 180 degrees. Negative-edge: the master is transparent while
* CLK is high, Q changes on the falling edge. D, an inverter of the slave's
* S2, feeds the master, and Q and QN are buffered from S2 through S3 and S4.
* The clock buffer drives four copies, each for the gates in one lane.

.SUBCKT ritog_tff2_rot CLK Q QN VDD VSS
*.PININFO CLK:I Q:O QN:O VDD:B VSS:B

* clock buffer
MN_CK1T CKNT CLK VSS VSS sg13_lv_nmos w=2.40u l=0.13u ng=4
MP_CK1T CKNT CLK VDD VDD sg13_lv_pmos w=3.60u l=0.13u ng=4
MN_CK1B CKNB CLK VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
MP_CK1B CKNB CLK VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MN_CK2B CKPB CKNT VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MP_CK2B CKPB CKNT VDD VDD sg13_lv_pmos w=1.80u l=0.13u ng=2
MN_CK2T CKPT CKNT VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MP_CK2T CKPT CKNT VDD VDD sg13_lv_pmos w=1.80u l=0.13u ng=2

* master latch, transparent while CLK is high; its keeper's NMOS is 5/3 of the
* slave's, so that the latch settles with MB high as VDD ramps
MN_M_PASS MA CKPB D VSS sg13_lv_nmos w=1.50u l=0.13u ng=3
MP_M_PASS MA CKNT D VDD sg13_lv_pmos w=2.25u l=0.13u ng=3
MN_M_HOLDC MA CKNB M_XN VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
MN_M_HOLDD M_XN MB VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
MP_M_HOLDC MA CKPT M_XP VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
MP_M_HOLDD M_XP MB VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
MN_M_FWD MB MA VSS VSS sg13_lv_nmos w=1.80u l=0.13u ng=3
MP_M_FWD MB MA VDD VDD sg13_lv_pmos w=2.70u l=0.13u ng=3

* slave latch, transparent while CLK is low
MN_S_PASS S1 CKNB MB VSS sg13_lv_nmos w=1.50u l=0.13u ng=4
MP_S_PASS S1 CKPT MB VDD sg13_lv_pmos w=3.60u l=0.13u ng=4
MN_S_HOLDC S1 CKPB S_XN VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN_S_HOLDD S_XN S2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MP_S_HOLDC S1 CKNT S_XP VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
MP_S_HOLDD S_XP S2 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
MN_S_FWD S2 S1 VSS VSS sg13_lv_nmos w=1.80u l=0.13u ng=3
MP_S_FWD S2 S1 VDD VDD sg13_lv_pmos w=2.70u l=0.13u ng=3

* feedback inverter, driving the master's input
MN_FB D S2 VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=2
MP_FB D S2 VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=2

* well and substrate ties under the three rails, given the block's width
XW0 VDD VDD ntap1 w=0.3u l=21.12u
XS0 VSS VSS ptap1 w=0.3u l=21.12u
XS1 VSS VSS ptap1 w=0.3u l=21.12u

* output buffers from S2 alone, off the loop
MN_S3 S3 S2 VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=2
MP_S3 S3 S2 VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=2
MN_S4 S4 S3 VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=2
MP_S4 S4 S3 VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=2
MN_Q Q S3 VSS VSS sg13_lv_nmos w=1.50u l=0.13u ng=3
MP_Q Q S3 VDD VDD sg13_lv_pmos w=2.25u l=0.13u ng=3
MN_QN QN S4 VSS VSS sg13_lv_nmos w=1.50u l=0.13u ng=3
MP_QN QN S4 VDD VDD sg13_lv_pmos w=2.25u l=0.13u ng=3
.ENDS
