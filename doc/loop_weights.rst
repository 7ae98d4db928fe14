Comparator weights of the loop
==============================

The comparator's first stage is released by the falling edge of clk, so it samples the loop at
tau = duty less the switch delay after the feedback switch has moved, and the prediction must weigh
x1 and d for the time left in the clock. The architecture's Timing section asks for x1 near 0.25
and d near 0.6 relative to x2. With 4*gm*T/C = 0.5 after trim the weights follow from the cells:

- x1 weight = VCVCC_p units / VCVCC_2 units
- d weight = 8 * DAC copy (in I_ref) / VCVCC_2 units

The cells are built with VCVCC_2 at 4 units, VCVCC_p at 1 unit and the DAC copy at 0.3 I_ref,
which gives 0.25 and 0.6. We checked this choice, and the neighbours that the unit cells can
build, in the loop model.

Method
------

The loop model (model/rontemp_loop.sv) runs in Icarus inside benches/loop_sine.sv with a sine
input and no other source of error: the trim is exact (4*gm*T/C = 0.5 at code 16), and the model
holds no circuit noise, offset or compression. The integrators are exact between switch events,
the switch and the retimed controls move 1.5 ns after the rising edge, the comparator samples on
the falling edge and decides 10 ns later. So tau is duty less 0.024.

rontemp/loop_weights.py drops 256 clocks after the integrators leave reset, records 2^16 clocks
and takes the SQNR in 0 to 100 kHz (OSR 80) with a Hann window: the sine's three bins over every
other bin in the band, the DC bins and the sine's neighbours filled with the mean density of the
rest. The sine sits on whole cycles of the record (bin 83, 20.26 kHz, or bins 79 to 101 for the
mean). A single record scatters by about 0.5 dB from one sine frequency to the next, so the
second table gives the mean over five frequencies for the sets that are close.

The figures are quantisation alone. They are not the dynamic range of the specification, which
needs the circuit noise and the corners' parameters in the model.

All weight sets, one sine frequency
-----------------------------------

SQNR in dB, sine at 20.26 kHz. Made by
``python3 -m rontemp.loop_weights --work /tmp/model-weights`` at commit caf0c3c.

=======  ======  =========  ========  =========  =======  =======  =======  ===========
VCVCC_2  copy    x1 weight  d weight  amplitude  40 %     50 %     60 %     worst
units    (Iref)                       (Iref)     (0.376)  (0.476)  (0.576)
=======  ======  =========  ========  =========  =======  =======  =======  ===========
2        0.25    0.500      1.00      0.5        72.3     71.9     69.2     69.2 at 60 %
2        0.25    0.500      1.00      0.7        76.2     75.0     74.5     74.5 at 60 %
2        0.30    0.500      1.20      0.5        70.4     67.7     65.9     65.9 at 60 %
2        0.30    0.500      1.20      0.7        73.8     72.0     70.0     70.0 at 60 %
2        0.35    0.500      1.40      0.5        67.1     65.4     63.4     63.4 at 60 %
2        0.35    0.500      1.40      0.7        71.4     69.4     67.2     67.2 at 60 %
3        0.25    0.333      0.67      0.5        74.1     74.4     73.1     73.1 at 60 %
3        0.25    0.333      0.67      0.7        74.6     74.5     75.3     74.5 at 50 %
3        0.30    0.333      0.80      0.5        73.4     73.4     72.4     72.4 at 60 %
3        0.30    0.333      0.80      0.7        75.5     75.6     76.0     75.5 at 40 %
3        0.35    0.333      0.93      0.5        72.9     71.4     70.1     70.1 at 60 %
3        0.35    0.333      0.93      0.7        76.2     75.7     74.4     74.4 at 60 %
4        0.25    0.250      0.50      0.5        70.1     73.9     73.9     70.1 at 40 %
4        0.25    0.250      0.50      0.7        74.6     75.3     75.5     74.6 at 40 %
4        0.30    0.250      0.60      0.5        73.4     74.3     73.3     73.3 at 60 %
4        0.30    0.250      0.60      0.7        75.9     74.7     75.3     74.7 at 50 %
4        0.35    0.250      0.70      0.5        74.7     74.5     73.5     73.5 at 60 %
4        0.35    0.250      0.70      0.7        75.1     75.1     76.1     75.1 at 40 %
=======  ======  =========  ========  =========  =======  =======  =======  ===========

Close sets, mean of five sine frequencies
-----------------------------------------

SQNR in dB, mean over sines at 19.29, 20.26, 21.73, 23.68 and 24.66 kHz, with the lowest and
highest of the five. Made by
``python3 -m rontemp.loop_weights --work /tmp/model-weights-5 --bins 79 83 89 97 101
--sets 4:0.3 4:0.35 4:0.25 3:0.25 3:0.3`` at commit 7b207c7.

=======  ======  =========  ===================  ===================  ===================  =====
VCVCC_2  copy    amplitude  40 % (tau 0.376)     50 % (tau 0.476)     60 % (tau 0.576)     worst
=======  ======  =========  ===================  ===================  ===================  =====
4        0.30    0.5        73.7 (73.4 to 73.9)  74.4 (73.9 to 75.0)  73.7 (73.3 to 74.2)  73.7
4        0.30    0.7        74.5 (73.6 to 75.9)  74.1 (73.2 to 75.0)  74.9 (74.6 to 75.3)  74.1
4        0.35    0.5        74.5 (74.3 to 74.7)  74.1 (73.4 to 74.5)  73.5 (72.8 to 74.2)  73.5
4        0.35    0.7        74.4 (73.5 to 75.6)  75.0 (73.8 to 75.6)  75.7 (75.3 to 76.1)  74.4
4        0.25    0.5        69.4 (68.8 to 70.1)  73.6 (72.7 to 74.2)  73.8 (72.6 to 74.2)  69.4
4        0.25    0.7        74.0 (72.1 to 74.7)  74.1 (73.7 to 75.3)  74.3 (72.9 to 75.5)  74.0
3        0.25    0.5        74.1 (73.6 to 75.0)  73.9 (73.2 to 74.6)  73.3 (72.6 to 73.7)  73.3
3        0.25    0.7        73.8 (72.9 to 74.6)  74.0 (73.2 to 74.7)  75.1 (74.6 to 75.4)  73.8
3        0.30    0.5        73.5 (72.9 to 74.0)  73.0 (72.6 to 73.4)  72.1 (70.5 to 72.7)  72.1
3        0.30    0.7        74.5 (73.7 to 75.5)  75.1 (73.9 to 76.0)  74.9 (74.0 to 76.0)  74.5
=======  ======  =========  ===================  ===================  ===================  =====

The same run gives the built weights at the ends of the plan's range of tau, with the duty set
to 38.4 % and 66.4 %:

=========  ===================  ===================
amplitude  tau 0.36             tau 0.64
=========  ===================  ===================
0.5        73.3 (72.7 to 74.2)  72.9 (71.9 to 73.6)
0.7        74.4 (73.2 to 74.9)  75.2 (74.3 to 75.7)
=========  ===================  ===================

Built weights over amplitude
----------------------------

SQNR in dB, mean of the same five sine frequencies, for VCVCC_2 at 4 units and the copy at
0.3 I_ref. The 0.5 and 0.7 rows are from the table above. Made by
``python3 -m rontemp.loop_weights --work /tmp/model-weights-amp --sets 4:0.3 --bins 79 83 89 97 101
--amplitudes 0.1 0.3 0.8 0.9`` at commit caf0c3c.

=========  ======  ======  ======  ========  ========
amplitude  40 %    50 %    60 %    tau 0.36  tau 0.64
=========  ======  ======  ======  ========  ========
0.1        61.6    61.1    58.4    60.9      56.8
0.3        70.5    70.4    68.9    70.5      67.7
0.5        73.7    74.4    73.7    73.3      72.9
0.7        74.5    74.1    74.9    74.4      75.2
0.8        70.7    71.2    71.9    70.7      73.0
0.9        63.8    64.0    64.5    63.8      64.9
=========  ======  ======  ======  ========  ========

Findings
--------

- The built weights (x1 0.25, d 0.6) hold 73.7 dB or more at 0.5 I_ref over 40 to 60 % duty
  and 72.9 to 73.3 dB at the ends of the plan's range of tau (0.36 and 0.64). This agrees with
  the reference loop of the design review (73.1 to 74.3 dB) within the scatter of one record.
- No buildable neighbour is clearly better. With the copy at 0.35 I_ref (d weight 0.7), or
  VCVCC_2 at 3 units and the copy at 0.25 I_ref (x1 0.33, d 0.67), the worst over duty is
  73.5 and 73.3 dB against 73.7 dB at 0.5 I_ref, and 74.4 and 73.8 dB against 74.1 dB at
  0.7 I_ref, which is inside the scatter; single points differ by up to 0.9 dB either way.
  VCVCC_2 at 3 units with the copy at 0.3 I_ref (d weight 0.8) loses 1.6 dB at 60 % duty, and
  VCVCC_2 at 2 units loses 4 to 10 dB at 0.5 I_ref and 60 % duty.
- With the weights for tau = 0.5 alone (copy 0.25 I_ref, d weight 0.5) the SQNR at 0.5 I_ref
  falls to 69.4 dB at 40 % duty, as the design review found (69.0 dB at tau = 0.36).
- At 0.7 I_ref the SQNR gains only about 1 dB over 0.5 I_ref, and at 0.8 I_ref it falls, so the
  loop nears overload between 0.7 and 0.8 I_ref. The design review's reference loop gave 75.3 to
  77.5 dB at 0.7 I_ref, about 1 dB more than here.
- At small amplitude the in-band noise grows with tau: at 0.1 I_ref the SQNR is 61.6 dB at 40 %
  duty and 56.8 dB at tau = 0.64, with the excess near the band edge. The dynamic range, which
  is taken with a -60 dBFS input, will therefore depend on duty, so the model bench must print it
  at both duty extremes, as finding SR4 of the design review asks.

What was not run: the weights were not checked with circuit noise, offset, compression, mismatch
of the units or the corners' parameters, none of which the model holds yet, and no transistor
run of the loop was compared.
