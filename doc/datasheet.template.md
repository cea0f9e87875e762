# IBADEX datasheet

IBADEX is a 33-level current-steering DAC with a transimpedance amplifier on SKY130, made as the digital-input front end of an automotive Class-D audio amplifier. It takes a two's complement code from −16 to +16 at 3.072 MHz, usually from a second-order delta-sigma modulator, and drives ±2.00 V differential at full scale into the amplifier's loop filter. Sixteen tri-level unit cells give +1, −1 or 0 units each, and a data-weighted-averaging selector rotates the cells in use separately for each polarity, so cell mismatch is shaped out of the audio band. At code 0 no cell touches the amplifier's inputs, so the idle noise is that of the amplifier and its feedback resistors, and it sets the dynamic range against 2 V peak.

The analog part runs from 4.5 to 5.5 V on 5 V devices and the selector from 1.62 to 1.98 V. The reference and the clock come from outside.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| VDDA, VSSA | supply | 4.5 to 5.5 V | analog supply and ground |
| VDDD | supply | 1.62 to 1.98 V | selector and switch-driver logic |
| VREF | input | 1.200 V | reference, loaded by an amplifier input |
| PGOOD | input | VDDD logic | low shorts the bias noise filters, high releases them; low whenever VDDA is below its range |
| CLK | input | VDDD logic | 3.072 MHz clock |
| RST_N | input | VDDD logic | asynchronous active-low reset |
| CODE[5:0] | input | VDDD logic | two's complement code, −16 to +16, clamped beyond |
| OUTP, OUTN | output | VDDA | VCM ± 1.00 V at full scale |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA | 4.5 | 5.0 | 5.5 | V |
| VDDD | 1.62 | 1.80 | 1.98 | V |
| VREF | | 1.200 | | V |
| Junction temperature | −40 | 27 | 125 | °C |
| Clock | | 3.072 | | MHz |
| Load on each output | | 100 pF to ground and 100 kOhm to VCM | | |

Full scale is 8·VREF·R_fb/R_bias with both resistors of one kind, so it follows VREF and not the resistor corner. One code step is 125 mV differential at VREF = 1.200 V.

## Using it

Raise both supplies, hold RST_N low until the clock runs, and raise PGOOD once VDDA is at its final value. It may rise as early as the end of the supply ramp. Hold PGOOD low whenever VDDA is below 4.5 V, and raise it again only once VDDA is back at its final value. The hold-off timer is cleared only while PGOOD is low. If PGOOD stays high through a loss of VDDA, the filters reopen as soon as VDDA returns, before the gate lines have settled, and the output then settles only through the 177 MOhm and 100 pF filters, which fails the start-up row. bias_gen keeps its noise filters shorted for a further 80 to 130 us while the gate lines settle through their replicas, and then releases them on its own. The output is within 1 % of its final value well inside 200 us of the start of the supply ramp. Reset puts every cell in the dump state and clears both rotation pointers.

A code is sampled on the rising CLK edge and reaches the switches on the following falling edge, so the selector's own edge skew never reaches the cells. The outputs sit at VDDA/2 at code 0.

## Electrical characteristics

Every figure below is from {run}. Min and Max are taken over the four sign-off corners (tt at 5.0 V and 27 °C, slow_cold at ss, 4.5 V and −40 °C, slow_hot at ss, 4.5 V and 125 °C, fast_hot at ff, 5.5 V and 125 °C) and over the mismatch samples where a row has them; Typ is the typical corner, or the mean of its samples. Source says where the figure comes from. The 16-cell array is simulated from its extraction in every transistor bench, and the other blocks are schematics; the model takes its parameters from block simulations at the same corner.

{rows}

## Dynamic range

The dynamic range is the in-band (20 Hz to 20 kHz) noise and distortion against a 2 V differential peak. At code 0 it follows from the zero-code noise alone. A user measures it with a small tone from the modulator, where cells go in and out of dump every clock, so the model plays a 1 kHz tone at -60 dBFS, removes the tone and adds up what is left. That figure includes the modulator's own shaped noise, the cells' noise and transition charges and the amplifier's large-signal law.

{dynamic}

## Rows not met

{unmet}

## Curves

Zero-code output noise density of the whole circuit, from `.noise`. ngspice makes no noise in transient, so this is the noise at a fixed code and not of the clocked circuit.

![Zero-code noise density](datasheet_noise.png)

Ramp INL against the end-point line, each level measured free of settling lag.

![Ramp INL](datasheet_inl.png)

Start-up at code +16 from both supplies at 0 V, PGOOD at 60 us, then a burst alternating −16 and +16 from 210 us.

![Start-up](datasheet_startup.png)

Output spectrum of the model at 1 kHz and −1 dBFS, typical corner, under a Hann window. Above 20 kHz each point is the largest bin of a narrow band, so the shaped quantization noise reads high there.

![THD+N spectrum](datasheet_thdn.png)

The drawn 16-cell array, one row between two dummy cells.

![Layout of the array](dac_array.png)
