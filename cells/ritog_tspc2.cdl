* ritog_tspc2.cdl  True single-phase clock toggle divider
* ==============================================================
* Positive-edge: F toggles on the rising edge of CLK. Each device is one
* line with its total w and ng fingers of equal width.

.SUBCKT ritog_tspc2 CLK Q QN VDD VSS
*.PININFO CLK:I Q:O QN:O VDD:B VSS:B

* clock buffer
MNCK1 CKN CLK VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=2
MPCK1 CKN CLK VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=2
MNCK2 CKI CKN VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=4
MPCK2 CKI CKN VDD VDD sg13_lv_pmos w=3.00u l=0.13u ng=4

* master half, stage 1
MP1 X1 F VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=2
MP2 A CKI X1 VDD sg13_lv_pmos w=2.505u l=0.13u ng=3
MN1 A F VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1

* master half, stage 2
MP3 B CKI VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=2
MN3 B CKI X2 VSS sg13_lv_nmos w=1.50u l=0.13u ng=3
MN2 X2 A VSS VSS sg13_lv_nmos w=1.50u l=0.13u ng=3

* slave half, F is the feedback node
MP4 F B VDD VDD sg13_lv_pmos w=1.80u l=0.13u ng=2
MN4 F CKI X3 VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN5 X3 B VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2

* keeper of F while CLK is low
MPK1 F CKI K1 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MPK2 K1 FN VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MNK F FN X3 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1

* well and substrate ties under the rails, as wide as the slice
XW0 VDD VDD ntap1 w=0.3u l=22.08u
XS0 VSS VSS ptap1 w=0.3u l=22.08u

* output buffers, off the loop
MNFN FN F VSS VSS sg13_lv_nmos w=1.34u l=0.13u ng=2
MPFN FN F VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=2
MNFP FP FN VSS VSS sg13_lv_nmos w=0.65u l=0.13u ng=2
MPFP FP FN VDD VDD sg13_lv_pmos w=0.98u l=0.13u ng=2
MNQN QN FN VSS VSS sg13_lv_nmos w=1.60u l=0.13u ng=4
MPQN QN FN VDD VDD sg13_lv_pmos w=2.40u l=0.13u ng=4
MNQ Q FP VSS VSS sg13_lv_nmos w=1.60u l=0.13u ng=4
MPQ Q FP VDD VDD sg13_lv_pmos w=2.40u l=0.13u ng=4
.ENDS
