* ritog_tap.cdl  Well and substrate tie slice
* ==============================================================

.SUBCKT ritog_tap VDD VSS
*.PININFO VDD:B VSS:B
XW0 VDD VDD ntap1 w=0.3u l=0.96u
XS0 VSS VSS ptap1 w=0.3u l=0.96u
.ENDS
