* naicap charge amplifier

.subckt naicap_ca INP INN OUTP OUTN CARB VCM IB_OTA IB_DCFBP IB_DCFBN
+ GAIN4 GAIN3 GAIN2 GAIN1 GAIN0 OSIGN OFS3 OFS2 OFS1 OFS0 RST VDD VSS

* amplifier, feedback across INP-OUTN and INN-OUTP
xota VDD VSS INP INN OUTP OUTN VCM IB_OTA naicap_ota
xcf INP INN OUTP OUTN VCM GAIN4 GAIN3 GAIN2 GAIN1 GAIN0 VDD VSS naicap_cfarray
xfbp INP OUTN RST IB_DCFBP VDD VSS naicap_dcfb
xfbn INN OUTP RST IB_DCFBN VDD VSS naicap_dcfb

* common-mode and offset injection
xinj INP INN CARB VCM OSIGN OFS3 OFS2 OFS1 OFS0 VDD VSS naicap_inject

* wire load estimates between the cells
cwinp INP VSS 10f
cwinn INN VSS 10f
cwoutp OUTP VSS 15f
cwoutn OUTN VSS 15f
cwcarb CARB VSS 20f
.ends naicap_ca
