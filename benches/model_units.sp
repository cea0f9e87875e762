* IBADEX model: unit currents of the drawn array with its real bias, drivers and TIA
* (model/bench.py adds the title, header, netlist, top, nodesets, select lines and control block)
.param clk_level=0
.include benches/static_fixture.inc

* the noise bench's nodesets (model/bench.py adds them, less those that cost more than they
* save) give the first operating point in about ten Newton steps
.option klu keepopinfo

xdut VDDA 0 VDDD VREF PGOOD CLK OUTP OUTN
+ POS0 POS1 POS2 POS3 POS4 POS5 POS6 POS7 POS8 POS9 POS10 POS11 POS12 POS13 POS14 POS15
+ NEG0 NEG1 NEG2 NEG3 NEG4 NEG5 NEG6 NEG7 NEG8 NEG9 NEG10 NEG11 NEG12 NEG13 NEG14 NEG15 ibadex
