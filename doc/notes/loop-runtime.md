# Whole-loop deck run time

## What we saw

The first whole-loop deck (about 1,400 transistors with the eight buffers, the mux, the DSC and the divider dummies) ran 30 ns in 580 s of CPU with reltol=1e-4, at 6,800 time points. At that rate the 1.14 us run would take hours.

## Cause

The tight relative tolerance and the local truncation error control cut the step far below the 25 ps ceiling, because some edge of the eight phases, the dividers or the DSC is always in flight.

## Fix

The loop and search-step decks use the default reltol, the KLU solver and trtol=25, with the 25 ps step ceiling kept. The same 30 ns then took 1,240 time points and 66 s. The typical-corner loop still takes about 50 minutes in `signoff sim`, so the mux (232 transistors) and the DSC (168) are the next places to cut.
