# Comparator second stage fired on too small a split with the replica connected

What failed: with the replica stand-in connected in the decision bench (about 13.5 uA
more common mode a side), the tt run gave 6 wrong decisions although the offset search
had worked. The first decision at 0.2 uA beyond the offset went the wrong way and every
later one followed it.

Cause: the second stage evaluated 2.6 ns after the release, when the first stage had
split only 28 mV in that period. Its 1/0.45 um input pair has about 15 mV of offset
sigma, and its kickback is of the same order.

Fix: the evaluation detector has a weaker NMOS (0.3/12 um), so the second stage fires
about 4 ns after the release, when the first stage has split more than 100 mV, and the
input pair is 2/1 um (about 5 mV sigma).
