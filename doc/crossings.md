# Crossings of the sized comparator

The specification holds the comparator at tt, ss and ff, each at 0 and 85 C. The ranges also allow the crossed processes sf (slow NMOS, fast PMOS) and fs (fast NMOS, slow PMOS), so the delay and supply testbenches are run once at sf and fs, each at 0 and 85 C, on the extracted netlist. The delay testbench runs with vref at both ends of the input common-mode range (0.5 and 0.85 V) and the supply testbench at 0.85 V, where every sign-off corner draws the most current (Supply of the sized comparator). Every other setting is that of the sign-off corners (vdd 1.2 V, od 20 mV, cload 50 fF, ibias 10 uA). These runs gate nothing in CI.

## Running

```
make views
make crossings CORES=6
```

The target runs the 12 cases one after another, each with `signoff sim signoff/crossings.toml` on one thread pinned to CORES, and writes build/crossings/table.md. `make -j4 crossings CORES=4-7` runs four at a time. The target exits non-zero when any figure is missing, or is over the lowest binding limit of the rows held at vref 0.5 and 0.85 V in the locked limits (3 ns for each delay, 150 uA for each supply current).

signoff/crossings.toml includes the project's configuration and adds the corners sf_0c, sf_85c, fs_0c and fs_85c, with the supply and parameters of the sign-off corners. The delay runs pin od to 20 mV, because the stretch rows at 10 mV would otherwise add a run of their own at each case. Neither `make`, `make test` nor `.ci/run` reads this configuration.

The configuration also holds the headroom testbench, which sets vp = vm = vref and prints the drain voltage, the drain saturation voltage V_DSAT (the vdss output of the PSP model) and their difference for the input pair M1 and M2, the preamp tail MB1 and the buffer tail MBT. A positive difference means saturation. It is run on the schematic, which leaves out the drops in the wiring (DR32):

```
signoff sim signoff/crossings.toml headroom --schematic --corner tt_0c,tt_85c,ss_0c,ss_85c,ff_0c,ff_85c,sf_0c,sf_85c,fs_0c,fs_85c --at vref=0.5,0.65,0.85 --samples 0 -j 3
```

## Results

The delay and supply figures below were made by `make -j6 crossings CORES=1-6` on the views of the committed design (9a98a291eac8, designs/comparator.json since commit cac6a6a), the point of the global search with a predriver (Sizing of the comparator), with signoff 1.6c and ngspice-45, one thread a run. They are on the extracted netlist. The same design's figures at the sign-off corners are in Sign-off figures of the comparator.

### Delay

| corner | vref (V) | tpd_rise_ns | tpd_fall_ns |
| --- | --- | --- | --- |
| sf_0c | 0.5 | 4.361 | 4.719 |
| sf_0c | 0.85 | 4.306 | 4.114 |
| sf_85c | 0.5 | 5.229 | 5.327 |
| sf_85c | 0.85 | 5.197 | 4.940 |
| fs_0c | 0.5 | 3.894 | 4.088 |
| fs_0c | 0.85 | 3.893 | 3.590 |
| fs_85c | 0.5 | 4.583 | 4.614 |
| fs_85c | 0.85 | 4.644 | 4.249 |

Every crossing delay misses 3 ns, as every sign-off delay does. The longest, 5.327 ns falling at sf_85c with vref 0.5 V, is shorter than the worst sign-off case, icmr_fall at ss_85c with vref 0.5 V (Sign-off figures of the comparator, section Rows). On the design before the global search (b72b50b87a7f, views of commit 5104a82) two cases were worse than every sign-off corner: 4.399 ns rising at fs_85c with vref 0.85 V and 4.151 ns falling at sf_85c with vref 0.5 V (this report as committed in 9962539). Both are now delay cases of the search's objective.

### Supply current

| corner | idd_out_high_ua | idd_out_low_ua |
| --- | --- | --- |
| sf_0c | 135.06 | 131.42 |
| sf_85c | 137.64 | 135.61 |
| fs_0c | 135.52 | 135.71 |
| fs_85c | 138.89 | 139.22 |

All at vref 0.85 V, each the largest current over both sweeps of the supply bench and both rest levels. Every crossing is within the specification's 150 uA and below the largest sign-off current in each state of out, both at ff_85c with vref 0.85 V (Supply of the sized comparator).

The comparator switches at every crossing, and no figure is missing.

### Headroom

From the headroom command above, run with `-j 6` on the schematic of the design before the supply repair (61c010e7ad5e, tests/cases/comparator_before_supply.json, at commit 4ad2a70), whose sizes the committed design keeps. Each figure is at balance, where the predriver and the exchange of the buffer pair's gates change nothing. The table gives V_DS - V_DSAT in mV (V_SD - |V_DSAT| for MBT) at the vref where each device is tightest: vref 0.85 V for the input pair, 0.5 V for the preamp tail, and the least over the three vrefs for the buffer tail.

| corner | M1 and M2, vref 0.85 V | MB1, vref 0.5 V | MBT, least |
| --- | --- | --- | --- |
| tt_0c | 99.3 | 64.9 | 108.2 |
| tt_85c | 52.5 | 88.2 | 141.2 |
| ss_0c | 103.9 | 19.9 | 10.6 |
| ss_85c | 55.6 | 42.5 | 39.6 |
| ff_0c | 100.6 | 108.1 | 200.8 |
| ff_85c | 55.7 | 131.4 | 236.5 |
| sf_0c | 147.5 | 44.0 | 115.0 |
| sf_85c | 101.2 | 67.4 | 148.9 |
| fs_0c | 54.1 | 84.8 | 98.7 |
| fs_85c | 7.1 | 107.6 | 130.2 |

M1, M2, MB1 and MBT are in saturation at balance at every corner and crossing, at each of the three vrefs. No other device is measured by this testbench. The tightest cases are the ones that the search held to at least 2 mV: the input pair at fs_85c with vref 0.85 V (7.1 mV), the buffer tail at ss_0c (10.6 mV) and the preamp tail at ss_0c with vref 0.5 V (19.9 mV). At vref 0.5 and 0.65 V the pair keeps at least 179.3 mV, and MB1 keeps at least 146.6 mV at vref 0.65 and 0.85 V.

The search's own headroom decks (benches/headroom_vrefs.sp) recorded the least margin of each group for the committed design in sizing.search.figures.headroom_mv of designs/comparator.json, and those of the pair, MB1 and MBT equal the figures above to 0.01 mV. The same decks hold the copies M3C and M4C over the six sign-off corners and three vrefs, with at least 523.5 mV.

## Open items

- The delays miss 3 ns at every crossing, as they do at the sign-off corners (``own:crossings``).
- The crossings of the capacitance-to-time interface are not run, because the interface is not built.
