Flow run time
=============

What failed
-----------

Bench `flow` on 16,014 cells at 30 % core utilisation took 33.3 minutes of wall time and 106.9 CPU minutes on four threads, against an aim of 15 minutes and 60 CPU minutes. Detailed routing took 23 min 37 s of it. Its first pass left 4,056 violations and alone took 7 min 51 s and 30 CPU minutes, and four more passes brought the count to 307, 124, 1 and 0.

Cause
-----

The router's time follows the cell count and the violations of its first pass. The logic shrank from 29,277 to 16,014 cells and the utilisation from 46 % to 30 %, which took detailed routing from 56 minutes on three threads to 24 minutes on four, but the first pass still meets thousands of conflicts. Which cells or pins cause them was not analysed.

Fix
---

Not yet found. A trial with every cell padded by two sites in global placement and one in detailed placement (`CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2`, `CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1`, `PLACE_DENSITY = 0.55`, placement utilisation 49.9 %) cut pin access from 6.6 to 1.0 CPU minutes, but its first routing pass still left 3,651 violations and took 33.7 CPU minutes, so it was stopped there and not kept. The configuration already drops the routability passes of placement and the per-stage metric reports. Placement took 4 min 28 s with them on three threads and 1 min 53 s without them on four. What remains to try is a smaller logic (about 12,000 cells is believed possible), the router's violation report after the first pass to find the conflicting cells, and fewer routing passes where the count is already low.
