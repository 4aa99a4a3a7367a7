# Power-good at ff_hot rose at once in harvest

## Seen

With the low-pass L-section, harvest at ff_hot settled at 1.197 V but printed pg_ok = 0. PG had risen 4.3 ns after the start, while VOUT was still 0.915 V, inside the first window, where the rise test wanted PG low throughout.

## Cause

Two things met. The bench held the detector's bias nodes at their tt running point by .ic, and at ff_hot that point is far from the real one (IBP 0.51 V against 0.67 V), so the comparator's second stage swung for a moment on release and the level shifter latched it. Separately, the rise test refused any edge inside the first 200 carrier cycles, although a strong corner can bring VOUT through the threshold within that window.

## Fix

The RF benches no longer hold the bias nodes. The bias starts on its own as VOUT rises, and a short run showed PG low through the first 0.6 us at every corner with the bias running (IBP 0.73 to 0.98 V). The rise test now accepts an edge inside the first window only once VOUT has reached 0.94 V, the lowest rising threshold that the specification allows, and still refuses a PG that starts high or rises below it (tests/test_rf.py). Harvest then gave pg_ok = 1 at all three corners (doc/corners.txt).
