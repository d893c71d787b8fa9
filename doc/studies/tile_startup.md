# Start-up of the tile on the drawn bias

The VCO core on its schematic, with the varactor array's signed-off reduced extraction, and the drawn bias sinking IREF. EN comes from a logic buffer (two inverters of kit devices driven by an edge of 100 ps), VTUNE through 1000 ohm from its source, the tank is 1.53 nH in series with 1.29 ohm, and each output carries 100 fF. The tank carries fixed-seed noise for the whole run, as in the core's start-up bench.

Written by nemo_tiles.studies.tile_startup (`python -m nemo_tiles.studies.tile_startup --bias build/xschem/bias.spice --out build/studies/tile_startup --workers 5 --report doc/studies/tile_startup.md`, the recipe of `make study-tile-startup`) from its runs of 2026-12-25 in build/studies/tile_startup, on build/xschem/vco_core.spice and build/xschem/bias.spice. Each point is one transient of 350 ns from the EN edge with a largest step of 4 ps and the kit's models as signoff composes them. 5 transients, 5 at a time, one thread each, took 451 core-seconds.

The start-up time is the specification's: from the EN edge until the swing stays at or above 90 % of its final value and the ten-cycle frequency within 0.1 % of its final value, measured by nemo_tiles.measure.startup as signoff's startup measurement takes it. The row startup allows max 300 ns; core_current allows max 2.1 mA. The frequency's move is that over the last 20 ns against the 20 ns that end 100 ns earlier. IREF settles when it stays within 1 % of its mean over the last 20 ns.

| Corner | Code | VTUNE (V) | Start-up (ns) | Margin (ns) | Frequency (MHz) | Move, last 100 ns (%) | Swing (Vpp) | OUTP - OUTN (Vpp) | Core current (mA) | IREF (mA) | IREF settled (ns) | IREF peak to peak, last 100 ns (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_n40C_1v98_rc_high | 1 | 0.300 | 62.0 | +238.0 | 2336.1 | -0.000 | 1.338 | 0.754 | 1.794 | 0.5737 | 64.3 | 0.12 |
| tt_n40C_1v98 | 3 | 0.300 | 50.1 | +249.9 | 2394.5 | -0.000 | 1.747 | 0.937 | 1.916 | 0.6500 | 47.6 | 0.14 |
| tt_27C_1v80 | 1 | 0.198 | 54.4 | +245.6 | 2400.3 | -0.000 | 1.590 | 0.802 | 2.046 | 0.7122 | 56.3 | 0.10 |
| ss_125C_1v62 | 2 | 0.168 | 96.8 | +203.2 | 2401.3 | -0.000 | 1.303 | 0.597 | 1.881 | 0.7060 | 80.8 | 0.07 |
| ff_n40C_1v98 | 0 | 0.334 | 62.3 | +237.7 | 2387.0 | 0.000 | 1.808 | 0.961 | 2.324 | 0.7674 | 44.1 | 0.13 |

- The operating point at tt_n40C_1v98, tt_27C_1v80, ss_125C_1v62, ff_n40C_1v98 needed ngspice's gmin stepping, which completed. A kit model's range error in the direct iterations or at a step of the stepping is left behind there; any other error fails the run.
- The start-up row holds at 5 of 5 points.
- Miss: OUTP minus OUTN lies under the tile's output condition of 0.6 Vpp at ss_125C_1v62 (0.597 Vpp).
- The core current exceeds its row at ff_n40C_1v98 (2.324 mA): the tail carries three times IREF until the amplitude control is built, which the pending list holds as vco:spec:core_current.

## Not run

- Points tuned to a target frequency, both band edges, mismatch samples and supply ramps or dips on the whole tile.
- The amplitude control and the layout, which are not built.
