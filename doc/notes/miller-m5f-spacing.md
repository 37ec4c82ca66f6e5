# Miller capacitors placed closer than M5.f allows

The Miller capacitors grew to 26.77 um square, and C2 was first placed 0.53 um right of C1's cell, where the bottom plates (Metal5, 27.97 um wide) face each other. `signoff run signoff/kenab_core.toml` passed, because the kit's DRC deck as the sign-off runs it did not flag the pair, but `make rules` reported M5.f broken: Metal5 space 0.530 um over a run of 27.970 um beside a line wider than 10 um, against 0.6 um.

C2 now stands at x = 51 um and R2 at 79.8 um, which leaves 1.03 um between the plates (M5.f margin 0.430 um in `make rules`, 2026-12-25) and 0.8 um for capacitors of 27 um.
