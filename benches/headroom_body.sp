* IBADEX cell headroom at +16 after power-up: fixture and top for tools/headroom.py, which
* adds the lengthened extracted array, the other blocks and the control block
.include benches/powerup_fixture.inc

* rdeg_silicon is set by the script to the kit's coefficient from 25 C to -40 C
xdut VDDA 0 VDDD VREF PGOOD CLK OUTP OUTN
+ POS0 POS1 POS2 POS3 POS4 POS5 POS6 POS7 POS8 POS9 POS10 POS11 POS12 POS13 POS14 POS15
+ NEG0 NEG1 NEG2 NEG3 NEG4 NEG5 NEG6 NEG7 NEG8 NEG9 NEG10 NEG11 NEG12 NEG13 NEG14 NEG15 ibadex rdeg_scale={rdeg_silicon}
