* naicap readout channel

.subckt naicap INP INN CARB VCM IBIAS PHI1 PHI2
+ GAIN4 GAIN3 GAIN2 GAIN1 GAIN0 OSIGN OFS3 OFS2 OFS1 OFS0 RST OUTP OUTN VDD VSS

* bias currents
xbias IBIAS ib_ota ib_dcfbp ib_dcfbn ib_lpf VDD VSS naicap_bias

* charge amplifier
xca INP INN cap can CARB VCM ib_ota ib_dcfbp ib_dcfbn
+ GAIN4 GAIN3 GAIN2 GAIN1 GAIN0 OSIGN OFS3 OFS2 OFS1 OFS0 RST VDD VSS naicap_ca

* chopper and low-pass
xdem cap can dmp dmn PHI1 PHI2 VDD VSS naicap_demod
xlpf dmp dmn OUTP OUTN ib_lpf VDD VSS naicap_lpf

* wire load estimates between the cells
cwcap cap VSS 10f
cwcan can VSS 10f
cwdmp dmp VSS 10f
cwdmn dmn VSS 10f
cwbo ib_ota VSS 5f
cwbl ib_lpf VSS 5f
.ends naicap
