* vok: vdda power-good for the ready logic, ok on vddd
.subckt vok en_h ok vddd vdda vss
* enable
XMPi enb en_h vdda vdda sg13_hv_pmos w=0.5u l=0.5u ng=1
XMNi enb en_h vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
XMd pg pg vdda vdda sg13_hv_pmos w=6u l=2u ng=1              ; divider current sets the load's mirror
XCenb enb vss cap_cmim w=2.6u l=2.6u                        ; 10 fF: en_h's edge kicked enb 0.13 V above vdda through the inverter's overlaps (ff_cold)
XMPe top enb pg vdda sg13_hv_pmos w=1u l=0.5u ng=1         ; divider off in power-down, tap then held at vss by XRb
XMpu det en_h vdda vdda sg13_hv_pmos w=0.5u l=0.5u ng=1    ; det high in power-down and before en_h is up

* Divider, about 0.45 Mohm, all rhigh so that its ratio does not move with the resistors' corner.
XRt top hys vss rhigh w=0.5u l=21.3u b=3                  ; 85 um
XRs hys tap vss rhigh w=0.5u l=0.5u b=0                   ; 0.5 um: with the loop's own, about 60 mV of hysteresis
XRb tap vss vss rhigh w=0.5u l=18.9u b=3                  ; 76 um
XMh hys okh tap vss sg13_hv_nmos w=0.5u l=0.6u ng=1        ; shorts XRs while ok, so the tap steps up

* detector: XM1 beats its load near its threshold
XM1 det tap vss vss sg13_hv_nmos w=2u l=2u ng=1          ; high overdrive: its VGS rises with the load current as rhigh falls with temperature
* Half the divider's current as the load, so det slews fast once vdda passes the trip. A long PMOS with
* its gate on vss dragged det low through its channel charge as vdda came up, and ok rose at 1 V.
XMl det pg vdda vdda sg13_hv_pmos w=3u l=2u ng=1
XCup vdda det cap_cmim w=4u l=4u                           ; 24 fF: det rides up with vdda on a ramp, so ok stays low while XMd is still off
XMPx okh det vdda vdda sg13_hv_pmos w=0.5u l=0.5u ng=1
XMNx okh det vss vss sg13_hv_nmos w=2u l=0.6u ng=1         ; low threshold: okh falls early as det rises

* down-shifter on vddd
* After a fast collapse okh is left 0.5 to 0.7 V above vss (XMPx's drain diode), where a CMOS inverter
* on 1.08 V built from hv devices has both sides off, and ok fell 110 ns after vdda was gone (ss_cold).
* So XMPy is always on, the pull-down is current-limited by XMNr, and XMk takes okh to vss once okb rises.
XMPy okb vss vddd vddd sg13_hv_pmos w=0.5u l=2u ng=1        ; 0.5 to 2.4 uA from vddd while ok is high: okb rises fast after okh falls
XMNy okb okh nr vss sg13_hv_nmos w=0.3u l=0.6u ng=1        ; narrow and short: its channel charge leaves through okb when okh falls
XMNr nr vddd vss vss sg13_hv_nmos w=0.5u l=2u ng=1          ; stronger than XMPy: okb below 0.04 V while ok is high
XMk okh okb vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1        ; small gate: its overlap with okh kicks okb too
XCokb vddd okb cap_cmim w=3.6u l=3.6u                      ; 19 fF: okh's fall (en low, a collapse) kicked okb up to 0.3 V below vss; on vddd, so okb (and ok low) follow vddd up
XMPo ok okb vddd vddd sg13_lv_pmos w=0.5u l=0.5u ng=1       ; long: 1.6 nA of leakage at ff, 85 C, against 4.4 nA at 1/0.13 um
XMNo ok okb vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1

* estimated wire loads: okh runs about 50 um from the vdda part to the down-shifter, nr a few um
XCw_okh okh vss cparasitic c=5f
XCw_nr nr vss cparasitic c=1f
.ends vok
