# Trim step above 1.4 % of C at the slow corners

- Failed: the converter bench at ss_cold needs codes 2.07 to 3.57, where one step (47.6 fF with
  cap_wcs) is 1.7 % of the 2.80 pF to 2.87 pF that the gain target needs. The calibration budget
  allows one step of at most 1.4 % of C.
- Cause: the needed capacitance moves with gm (5.60 uS at ss_cold to 6.86 uS at the slow-bcs
  crossing, a ratio of 1.23), and the cmim corner moves the array by a further 10 % each way, while
  the 0.46 pF of node loads does not follow it. The five bits must therefore span 1.55 to 1 in array
  capacitance between code 2 and code 29, which takes 43.0 fF a code at least. A step that is 1.4 %
  of the C at the low end would be 35.6 fF, which leaves the range about 6 codes short.
- Fix: none within five bits and two spare codes at each end. The step was set to 1.40 % of the
  typical C, so at ss_cold the trim quantisation is up to 1.7 % and the gain budget of the
  calibration grows from 4.5 % to about 4.8 % there, still within the 5 % row. A gm bias that tracks
  cmim (a switched-capacitor resistor in the bias) would remove most of the spread.
