# Crossings of the sized comparator

The specification holds the comparator at tt, ss and ff, each at 0 and 85 C. The ranges also allow the crossed processes sf (slow NMOS, fast PMOS) and fs (fast NMOS, slow PMOS), so the delay and supply testbenches are run once at sf and fs, each at 0 and 85 C, on the extracted netlist. The delay testbench runs with vref at both ends of the input common-mode range (0.5 and 0.85 V) and the supply testbench at 0.85 V, where the first cut drew the most current. Every other setting is that of the sign-off corners (vdd 1.2 V, od 20 mV, cload 50 fF, ibias 10 uA). These runs gate nothing in CI.

## Running

```
make views
make crossings CORES=6
```

The target runs the 12 cases one after another, each with `signoff sim signoff/crossings.toml` on one thread pinned to CORES, and writes build/crossings/table.md. `make -j4 crossings CORES=4-7` runs four at a time. The target exits non-zero when any figure is missing, or is over the lowest binding limit of the rows held at vref 0.5 and 0.85 V in the locked limits (3 ns for each delay, 150 uA for each supply current).

signoff/crossings.toml includes the project's configuration and adds the corners sf_0c, sf_85c, fs_0c and fs_85c, with the supply and parameters of the sign-off corners. The delay runs pin od to 20 mV, because the stretch rows at 10 mV would otherwise add a run of their own at each case. Neither `make`, `make test` nor `.ci/run` reads this configuration.

The configuration also holds the headroom testbench, which sets vp = vm = vref and prints V_DS, the drain saturation voltage V_DSAT (the vdss output of the PSP model) and their difference for M1 and M2. It is run on the schematic:

```
signoff sim signoff/crossings.toml headroom --schematic --corner fs_85c --at vref=0.85 --samples 0 -j 1
```

## Results

Every figure below was made at commit 07fea9a, with signoff 1.6c and ngspice-45, pinned to one core. The crossings are from `make crossings CORES=6`, and the sign-off corners beside them from `signoff sim signoff/comparator.toml delay --corner ss_0c,ss_85c,ff_0c,ff_85c --at vref=0.5,0.85 --at od=0.02 --samples 0 -j 1` and `signoff sim signoff/comparator.toml supply --corner ss_0c,ss_85c,ff_0c,ff_85c --at vref=0.85 --samples 0 -j 1`. All are on the extracted netlist.

### Delay

| corner | vref (V) | tpd_rise_ns | tpd_fall_ns |
| --- | --- | --- | --- |
| sf_0c | 0.5 | 3.580 | 4.981 |
| sf_0c | 0.85 | 3.440 | 4.354 |
| sf_85c | 0.5 | 4.248 | 5.717 |
| sf_85c | 0.85 | 4.219 | 5.291 |
| fs_0c | 0.5 | 3.032 | 3.816 |
| fs_0c | 0.85 | 3.175 | 3.559 |
| fs_85c | 0.5 | 3.457 | 4.303 |
| fs_85c | 0.85 | 5.746 | 5.667 |
| ss_0c | 0.5 | 3.713 | 4.614 |
| ss_0c | 0.85 | 3.713 | 4.000 |
| ss_85c | 0.5 | 4.424 | 5.355 |
| ss_85c | 0.85 | 5.041 | 5.323 |
| ff_0c | 0.5 | 2.832 | 4.011 |
| ff_0c | 0.85 | 2.727 | 3.496 |
| ff_85c | 0.5 | 3.165 | 4.444 |
| ff_85c | 0.85 | 3.252 | 4.186 |

Every crossing misses the 3 ns limit on both edges. Two cases are worse than any sign-off corner. At fs_85c with vref 0.85 V the rising delay is 5.746 ns against 5.041 ns at ss_85c (14 % more) and the falling delay 5.667 ns against 5.355 ns, the worst sign-off figure (6 % more). At sf_85c with vref 0.5 V the falling delay is 5.717 ns, 7 % over the same 5.355 ns. The other crossings lie within the spread of the sign-off corners.

### Supply current

| corner | idd_out_high_ua | idd_out_low_ua |
| --- | --- | --- |
| sf_0c | 132.50 | 119.46 |
| sf_85c | 136.39 | 126.47 |
| fs_0c | 136.13 | 123.44 |
| fs_85c | 139.19 | 130.12 |
| ss_0c | 128.21 | 109.67 |
| ss_85c | 132.55 | 116.43 |
| ff_0c | 140.54 | 134.87 |
| ff_85c | 143.26 | 139.72 |

All at vref 0.85 V. Every crossing is within the 150 uA limit and below ff_85c.

The comparator switches at every crossing. Both delays were measured in all 8 delay runs, and out took the expected state in both operating points of all 4 supply runs, so no figure is missing.

### Input pair headroom at vref 0.85 V

From the headroom command above with `--corner` listing all ten corners (schematic, vp = vm = 0.85 V).

| corner | V_DS of M1 and M2 (mV) | V_DSAT (mV) | V_DS - V_DSAT (mV) | tail (mV) |
| --- | --- | --- | --- | --- |
| fs_85c | 62.5 | 141.6 | -79.1 | 540.5 |
| fs_0c | 87.5 | 111.2 | -23.7 | 492.9 |
| sf_85c | 150.1 | 137.0 | 13.1 | 508.2 |
| sf_0c | 178.9 | 107.6 | 71.2 | 454.6 |
| tt_0c | 131.8 | 110.0 | 21.8 | 474.4 |
| tt_85c | 103.3 | 139.6 | -36.3 | 526.6 |
| ss_0c | 134.3 | 106.4 | 27.9 | 428.4 |
| ss_85c | 103.9 | 136.1 | -32.1 | 479.6 |
| ff_0c | 133.7 | 111.1 | 22.6 | 519.3 |
| ff_85c | 107.3 | 140.6 | -33.3 | 571.9 |

M1 and M2 give the same figures because the pair is balanced. At fs_85c the pair has 62.5 mV across each device (27 mV on the first cut) but is still 79 mV short of saturation. The rising delay there is the longest of all the runs. By the model's V_DSAT the pair is also out of saturation at vref 0.85 V at tt_85c, ss_85c and ff_85c.

## Open items

- Both delays miss 3 ns at all four crossings and both values of vref, as they do at the sign-off corners. fs_85c at vref 0.85 V and sf_85c at vref 0.5 V are worse than every sign-off corner, so they must be kept as cases when the delay is mended.
- The input pair is out of saturation at fs_85c with vref 0.85 V (V_DS - V_DSAT = -79.1 mV), and at fs_0c and every 85 C corner but sf_85c. The sizing does not yet hold this headroom.
- The figures are on the current layout and must be run again on the reworked one with the same target.
- The crossings of the capacitance-to-time interface are not run, because the interface is not built.
