# Datasheet test case

A small project for tests/test_datasheet.py, written by hand. None of it
comes from a simulation. It holds three corners, a few netlists, a sign-off
run of each configuration under run/, three records, a stand-in for the kit
spiral's model under kit/, and a datasheet whose tables are empty. The test
adds the kit spiral's drawing (a 100 by 200 um marker), commits the copy to
git and dates the reports 2000-01-01 00:00 UTC.

The values are chosen so that the least, greatest and worst of each row are
known and no two corners or samples tie. The stretch row cmrr_typical misses
its limit. The inputs in each report.json are the sha256 of the files under
spice/, so a change to one of them must be followed by its new digest.

The coils (2.5 and 5 nH) scale the 100 by 200 um marker by their value over
the 5 nH of the spiral's model, so they take 10000 and 20000 um2, and the
MIM capacitors outside the core take 3600, 1800, 100 and 1200 um2, 36700 um2
in all.
