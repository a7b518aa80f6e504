* labile-sampler top level

* sampler_ol: the whole circuit with the core's inverting inputs fbp/fbn brought out, so that the
* phase-margin bench can break each loop; sampler below closes them.
.subckt sampler_ol vip vin fbp fbn hp hn vop von clk en mode iref ok vdda vddd vss
* en and mode shifters: their gating input tied to vddd; the clk shifter takes en, so clk_h is static in
* power-down (design review DR1). mode comes from seq, so once the sampler is awake the bias range
* (fast_h) moves only at a clk rise.
Xls_en   en   vddd en_h   enb_h   vddd vdda vss lvlsh
Xls_mode mode vddd fast_h fastb_h vddd vdda vss lvlsh
Xls_clk  clk  en   clk_h  clkb_h  vddd vdda vss lvlsh
Xclkgen clk_h en_h phc phcb phb phbb vdda vss clkgen
Xbias iref en_h enb_h fast_h fastb_h vbn vbp vbcn vbcp vbsf vdda vss bias
Xcore vip vin fbp fbn hp hn phc phcb phb phbb vbn vbp vbcn vbcp vdda vss sh_core
Xbuf_p hp vop vbsf vdda vss bufsf
Xbuf_n hn von vbsf vdda vss bufsf
Xvok en_h ok vddd vdda vss vok
* estimated wire loads (kit cparasitic, about 0.1 fF/um of Metal2): the run from each block to the
* core's edge, about 100 um (10 fF), and 50 um (5 fF) from hp and hn to their follower; the core's own
* runs are in its extraction
Xw_en_h    en_h    vss cparasitic c=10f
Xw_enb_h   enb_h   vss cparasitic c=10f
Xw_fast_h  fast_h  vss cparasitic c=10f
Xw_fastb_h fastb_h vss cparasitic c=10f
Xw_clk_h   clk_h   vss cparasitic c=10f
Xw_clkb_h  clkb_h  vss cparasitic c=2f
Xw_phc     phc     vss cparasitic c=10f
Xw_phcb    phcb    vss cparasitic c=10f
Xw_phb     phb     vss cparasitic c=10f
Xw_phbb    phbb    vss cparasitic c=10f
Xw_vbn     vbn     vss cparasitic c=10f
Xw_vbp     vbp     vss cparasitic c=10f
Xw_vbcn    vbcn    vss cparasitic c=10f
Xw_vbcp    vbcp    vss cparasitic c=10f
Xw_vbsf    vbsf    vss cparasitic c=20f
Xw_hp      hp      vss cparasitic c=5f
Xw_hn      hn      vss cparasitic c=5f
Xw_ok      ok      vss cparasitic c=10f
.ends sampler_ol

* sampler: the IP's pins (architecture, pins); each OTA's inverting input tied to its own hold node.
.subckt sampler vip vin vop von clk en mode iref ok vdda vddd vss
Xol vip vin hp hn hp hn vop von clk en mode iref ok vdda vddd vss sampler_ol
.ends sampler
