* Load switch and its driver
.subckt allur_switch vout gnd pg vload hys

* driver, hys is high while pg is low
XMN hys pg gnd gnd sg13_hv_nmos w=1u l=0.45u $ pulls the switch gate down in ns
XMP hys pg vout vout sg13_hv_pmos w=1u l=0.45u $ symmetric enough, static only

* switch
XMS vload hys vout vout sg13_hv_pmos w=60u l=0.45u $ 12 mV at 20 uA, 1.0 V, ss -40 C
.ends allur_switch
