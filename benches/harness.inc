* The bench around the sampler (architecture, benches): 200 ohm sources on vip and vin, the
* digital pins driven by the kit's sg13g2_buf_2 on their own vddd-level supply (not counted as the IP's
* power), ok loaded by one such buffer's input, and the ADC's load of 1 pF cap_cmim on vop and von. The
* deck that includes this file defines the ideal sources sp, sn (input), clk_s, en_s, mode_s (logic
* before the buffers; benches/ready.inc drives mode_s from seq) and iref, and the instance Xdut, and the
* supplies vdda, vddd (the IP's) and vdrv (the pin drivers'): transient decks include
* benches/supplies_ramp.inc, the AC and noise decks give them as DC sources.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
Rsp sp vip 200
Rsn sn vin 200
Xbclk  clk  clk_s  vdrv 0 sg13g2_buf_2
Xben   en   en_s   vdrv 0 sg13g2_buf_2
Xbmode mode mode_s vdrv 0 sg13g2_buf_2
Xbok   ok_b ok   vdrv 0 sg13g2_buf_2
* 1 pF each: 25.82 um square cap_cmim, 667 um2 at 1.5 fF/um2
XCop vop 0 cap_cmim w=25.82u l=25.82u
XCon von 0 cap_cmim w=25.82u l=25.82u
