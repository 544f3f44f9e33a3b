birpipe datasheet
=================

birpipe is a 10-bit, 10 MS/s pipelined ADC for SKY130 at 1.8 V with power-up calibration of its first stage. It
converts a held differential level of 2 Vpp full scale around 0.9 V, and it returns to valid codes within 2 us of
a power-down release, so that a duty-cycled image sensor can sleep between frames.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.8 V, 1.71 to 1.89 V
   * - INP, INN
     - input
     - held input, 0.9 V common mode, plus or minus 0.5 V each
   * - VREFP, VREFN, VCM
     - input
     - 1.40 V, 0.40 V and 0.90 V from the host, each decoupled by 100 nF at the pin
   * - CLK
     - input
     - 10 MHz, 50% duty; keeps running in power-down
   * - PD
     - input
     - power-down, active high, synchronous to CLK
   * - RST_N
     - input
     - power-on reset of the digital block; weights survive PD but not RST_N
   * - CAL_REQ
     - input
     - requests a calibration, synchronous to CLK; one also runs after RST_N
   * - CODE[9:0], CODE_VALID
     - output
     - offset-binary code, registered on the falling CLK edge three cycles after its sampling edge
   * - CAL_DONE
     - output
     - the weights are valid
   * - W_WE, W_ADDR[2:0], W_WDATA[12:0], W_RDATA[12:0]
     - in/out
     - weight port: W0 to W6, 13-bit two's complement in quarter LSB

Operation
---------

The input is sampled on the falling CLK edge that ends P1 (CLK high). Stage 1 and stage 3 sample in P1 and
amplify in P2, stages 2 and 4 the reverse, and the flash decides after P1. The digital block aligns the decisions
and computes

    CODE = clamp(floor(W[D1] + 32 D2 + 8 D3 + 2 D4 + F - 1) + 512, 0, 1023)

where D1 to D4 run from -3 to +3 and F from 0 to 3. An over-range input gives 0 or 1023.

Calibration forces each stage-1 DAC level in two passes of six steps, the second with the flash thresholds a
quarter of Vref higher, and stores W_k = (k - 3) S, where S is the mean of the 12 measured steps. It starts once
PD has been low for 14 cycles after reset or CAL_REQ, takes 28 cycles, and holds CODE_VALID low for 27 codes.
A write to the weight port cancels a pending calibration and sets CAL_DONE.

In power-down the clocks stop inside, the bias cell, every amplifier and the ladder turn off, and the amplifiers'
common-mode feedback capacitors are held on their references until two cycles after release. CODE_VALID is low
in power-down and for 14 cycles after release. With valid weights stored, power-down clears a running or
pending calibration; the host repeats the request when awake.

Performance
-----------

The figures, with the run that made each, are in the table of the README. They come from the schematic with
estimated wire loads; ota1 is not drawn yet.
