# Comparator offset with the replica's load above two trim codes

What failed: a calibration search clips unless the offset it sees stays below two trim codes,
about 0.14 uA at I_ref/2 (one code is 0.07 uA). The edge-clocked comparator of 5466688, with five
converter units a side and the replica connected, gave -0.255 and +0.885 uA (offset_ua) on the
first two mismatch samples at ss_cold, and -0.435 and +1.215 uA with the replica's switches open
(offset_converting_ua), with every decision right (`signoff sim signoff/rontemp.toml decision
--corner ss_cold -j 1`). Over the eight samples of each corner offset_ua ran from -0.255 to
+1.335 uA at ss_cold (four samples lost analyses, see the note on the decision bench's operating
point at ss_cold) and from -0.195 to +0.825 uA at ff_hot; without mismatch it is +0.015 uA at tt
and ss_cold.

## Estimate

From the kit's mismatch cards (hv NMOS 7 mV um, hv PMOS 4.5 mV um and 0.4 % um of beta), the
offset sigma in uA at cp and cn, per source:

| source | sigma |
|---|---|
| quad cell stand-ins of the bench, ten 2/2 um NMOS at 2.93 uA | about 0.26 |
| input mirrors, 8/1 um PMOS at about 6 uA a side | about 0.17 |
| first stage, 1/4 um NMOS pair at the mirror current | about 0.12 |
| common-mode sources, 8/4 um PMOS at about 30 uA with the replica | about 0.07 |

The first two samples are worse than this sum suggests, and the change between the replica
connected and open (0.18 and 0.33 uA for 13.5 uA more common mode a side) is several times what
the common-mode sources' match accounts for.

## Attempts

Each was run in a scratch copy of the tree (`signoff sim signoff/rontemp.toml decision --corner
ss_cold ... --out`), and the bench's stand-ins were changed with it: the quad cell stand-ins made
8 um long like the units' own devices, and the replica stand-in's sinks given mm_ok=0.

| attempt | change to the comparator | result |
|---|---|---|
| 1 | common-mode sources 16/2 um PMOS over 17 kOhm of rppd (2/128 um), first stage 0.5/8 um | samples 1 and 2 at ss_cold: sample 2 gave +0.165 uA (+0.615 converting) with 6 wrong decisions; stopped there |
| 2 | as 1, with the input mirrors at 4/2 um (two fingers) | at ss_cold without mismatch +0.465 uA with the replica and all 12 decisions wrong; not separated further |
| 3 | the degenerated common-mode sources alone | ss_cold without mismatch +0.015 uA and 7.34 ns; samples: -0.165 uA (+0.135) right; search out of range with 6 wrong; +0.135 uA (+0.735) with 6 wrong. At tt: -0.255, +0.615 (12 wrong), +0.045, -0.135 uA |

The stand-in change alone, on the comparator of 5466688, gave +0.735 uA (+0.615 converting) and
12 wrong decisions on sample 1 at ss_cold. The wrong decisions of these runs were not checked
against failed operating points, which the later full runs showed at ss_cold. Removing a draw reorders the seeded draws of every
later device, so that sample is not the same circuit as before, and the comparison says only
that samples with offsets near 0.7 uA and wrong decisions are common.

## State

Not met after three attempts; the cell stays as in 5466688, whose figures at the three corners
are in the decision bench's records. Wrong decisions at 0.2 uA beyond the searched offset mean
that the offset a sample shows depends on the previous decision, through the DAC copy's step or
what the first stage keeps from the last regeneration, by more than 0.2 uA in some samples; this
has not been separated yet. The bench's 2/2 um quad cell stand-ins probably add more mismatch than
the converter units they stand for, which is a question for the bench as much as for the cell.
Reaching 0.14 uA will need either an offset correction set before the search or spare trim codes
that cover the offset.
