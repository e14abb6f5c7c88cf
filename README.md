# Quasp

Quasp is an eight-phase 800 MHz clock generator for the PHY of a wide stacked-memory interface, on SKY130 at 1.8 V ±5% from -40 to 105 °C. A self-biased ring PLL multiplies a 75 to 100 MHz reference by 8. Eight variable-delay buffers carry the ring's eight phases, 45° apart, to the PHY. One shared delay-sensing circuit (DSC) compares neighbouring phase spacings so that the buffers can be trimmed in the background, and the same circuit read out without trimming serves as a self-test of the spacing after packaging.

```
ref -> PFD -> pumps -> bias generator -> 4-stage ring -> 8 phase buffers -> ph[7:0]
       (reset while  | C1 on vctrl  | C2 on vbp   band[2:0]   trim 8 x 4 bit
        preset)
fb  <- /2 static <- /2 static <- /2 TSPC <- ph0
cal_clk <- /2 static <- fb
ph[7:0] -> mux (3 of 8) -> up/down generator -> two pumps, two caps -> comparator -> cmp
```

The circuits are hand-written SPICE subcircuits in `cells/`, one leaf cell per file, with the parents `qsp_ring`, `qsp_divider` and `qsp_pll` built only from leaves. Benches are in `benches/`, the measurement code in `quasp/`, and the design notes in `doc/`.

## Results

RESULTS_TABLE

Every figure comes from the ngspice run named beside it, on the schematic with junction areas and estimated wire loads (no layout is drawn yet). Rows that are not met or not built yet are listed in `signoff/pending`, which CI prints.

## Running it

The project needs ngspice 45, Python 3.11 with the packages in `requirements.txt`, the sky130A kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the design machines. Only a run whose last line is `SIGNOFF PASS` is signed off.

Set up and run the main job, the whole transistor loop at the typical corner:

```
make setup && make loop
```

Run the tests, which are the unit tests and `signoff run signoff/quasp.toml` over every corner:

```
make test
```

`.ci/run` does the same from a clean clone. One bench at one corner is `make vco CORNER=ss_1v71_105c`, and `make plots` redraws the plots in `doc/plots/` from runs.
