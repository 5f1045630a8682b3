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

The delay and supply figures below were made by `make -j2 crossings CORES=0-1` on the sized design with the compact decision group (the design and layout of this commit, signoff 1.6c, ngspice-45, one thread a run, 53 s wall). The sign-off corners beside them are from `signoff run signoff/comparator.toml` on the same views. All are on the extracted netlist.

### Delay

| corner | vref (V) | tpd_rise_ns | tpd_fall_ns |
| --- | --- | --- | --- |
| sf_0c | 0.5 | 2.865 | 3.690 |
| sf_0c | 0.85 | 2.793 | 3.176 |
| sf_85c | 0.5 | 3.405 | 4.249 |
| sf_85c | 0.85 | 3.429 | 3.903 |
| fs_0c | 0.5 | 2.443 | 2.855 |
| fs_0c | 0.85 | 2.569 | 2.623 |
| fs_85c | 0.5 | 2.787 | 3.232 |
| fs_85c | 0.85 | 4.505 | 4.309 |
| ss_85c, worst sign-off corner | 0.85 | 4.027 | |
| ss_85c, worst sign-off corner | 0.5 | | 4.045 |

Ten of the sixteen crossing delays miss 3 ns, and fs_0c meets it on both edges at both values of vref. Two cases are worse than every sign-off corner. At fs_85c with vref 0.85 V the rising delay is 4.505 ns, 12 % over the worst sign-off figure (4.027 ns, ss_85c with vref 0.85 V), and the falling delay is 4.309 ns against 4.045 ns. At sf_85c with vref 0.5 V the falling delay is 4.249 ns, 5 % over 4.045 ns. Before the compact decision group (commit 07fea9a) the same two cases were also the worst, at 5.746 and 5.717 ns.

### Supply current

| corner | idd_out_high_ua | idd_out_low_ua |
| --- | --- | --- |
| sf_0c | 132.55 | 119.14 |
| sf_85c | 136.43 | 125.97 |
| fs_0c | 136.20 | 123.09 |
| fs_85c | 139.24 | 129.62 |
| ff_85c, worst sign-off corner | 143.31 | 139.20 |

All at vref 0.85 V. Every crossing is within the 150 uA limit and below ff_85c.

The comparator switches at every crossing, and no figure is missing.

### Input pair headroom at vref 0.85 V

From the headroom command above with `--corner` listing all ten corners (schematic, vp = vm = 0.85 V), run at commit 07fea9a, whose input pair, loads, copies and tail are those of this design.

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

- The delays miss 3 ns at every crossing but fs_0c, as they do at the sign-off corners. fs_85c at vref 0.85 V and sf_85c at vref 0.5 V are worse than every sign-off corner, so they must be kept as cases when the delay is mended. They stand on the pending list as ``own:crossings``.
- The input pair is out of saturation at fs_85c with vref 0.85 V (V_DS - V_DSAT = -79.1 mV), and at fs_0c and every 85 C corner but sf_85c. The sizing does not yet hold this headroom.
- The crossings of the capacitance-to-time interface are not run, because the interface is not built.
