* lvlsh: vddd to vdda level shifter, out = in AND en and outb its complement
.subckt lvlsh in en out outb vddd vdda vss
* --- vddd side: NAND(in, en) -> nba -> inverter -> a (rising edge); NAND(in, en) -> nb (falling edge)
XMPA nba in vddd vddd sg13_lv_pmos w=3u l=0.13u ng=1     ; nba: drives only the inverter and XCNQB
XMPB nba en vddd vddd sg13_lv_pmos w=3u l=0.13u ng=1
XMNA nba in nsa vss sg13_lv_nmos w=4u l=0.13u ng=2       ; strong stack: nba falls fast, a rises fast (out's rise)
XMNB nsa en vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMPC nb in vddd vddd sg13_lv_pmos w=5u l=0.13u ng=2      ; nb pull-ups: nb rises fast into the 24 um hv gate (out's fall)
XMPD nb en vddd vddd sg13_lv_pmos w=5u l=0.13u ng=2
XMNC nb in nsb vss sg13_lv_nmos w=0.5u l=0.13u ng=1      ; weak stack: nb falls slowly, XMN2 holds q while qb falls
XMND nsb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPI a nba vddd vddd sg13_lv_pmos w=5u l=0.13u ng=2      ; a rises fast into the 32 um hv gate (rising-edge path)
XMNI a nba vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1      ; small: a falls slowly, XMN1's channel charge leaves by its source
* --- vdda side: latch
XMN1 qb a vss vss sg13_hv_nmos w=32u l=0.6u ng=8         ; pulls qb down with 1.08 V of gate drive against XMP1 (wide: sf crossing)
XMN2 q nb vss vss sg13_hv_nmos w=24u l=0.6u ng=6         ; pulls q down against the narrow XMP2
XMP1 qb q vdda vdda sg13_hv_pmos w=1.9u l=0.5u ng=1      ; qb pull-up: sets the falling-edge delay; about 4x XMP2 so qb wins at power-up
XMP2 q qb vdda vdda sg13_hv_pmos w=0.5u l=0.5u ng=1      ; q pull-up: narrow, so XMN2 flips q fast (q drives only outb)
XMK q qb vss vss sg13_hv_nmos w=1.5u l=0.6u ng=1         ; keeper: holds q low while qb is high (power-up default, nb's turn-off)
XMK1 qb q vss vss sg13_hv_nmos w=1u l=0.6u ng=1          ; keeper: holds qb low while q is high, through XMN1's turn-off; weaker than XMK
* --- vdda side: output inverters
XMPO out qb vdda vdda sg13_hv_pmos w=2.5u l=0.5u ng=1    ; out pull-up: 30 fF (wire and clkgen or bias gates) in about 0.15 ns
XMNO out qb vss vss sg13_hv_nmos w=3.5u l=0.6u ng=1      ; out pull-down, strong: low threshold, out falls before qb is fully up
XMPOB outb q vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1     ; outb pull-up: small, keeps q light (outb is not on a timing path)
XMNOB outb q vss vss sg13_hv_nmos w=1u l=0.6u ng=1       ; outb pull-down
* --- edge neutralizers and power-up bias
XCNQ in q cap_cmim w=2.2u l=2.2u                         ; 7 fF: in falls just before nb rises, cancels XMN2's kick on the high q
XCNQB nba qb cap_cmim w=2.2u l=2.2u                      ; 7 fF: nba falls just before a rises, cancels XMN1's kick on the high qb
XCC vdda qb cap_cmim w=2u l=2u                           ; 6 fF: power-up bias towards qb high (DR7); larger slows the falling edge
.ends lvlsh
