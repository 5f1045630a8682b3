# Crossings of the sized comparator

The specification holds the comparator at tt, ss and ff, each at 0 and 85 C. The ranges also allow the crossed processes sf (slow NMOS, fast PMOS) and fs (fast NMOS, slow PMOS), so the delay and supply testbenches are run once at sf and fs, each at 0 and 85 C, on the extracted netlist. The delay testbench runs with vref at both ends of the input common-mode range (0.5 and 0.85 V) and the supply testbench at 0.85 V, where the first cut drew the most current. Every other setting is that of the sign-off corners (vdd 1.2 V, od 20 mV, cload 50 fF, ibias 10 uA). These runs gate nothing in CI.

## Running

```
make views
make crossings CORES=6
```

The target runs the 12 cases one after another, each with `signoff sim signoff/crossings.toml` on one thread pinned to CORES, and writes build/crossings/table.md. `make -j4 crossings CORES=4-7` runs four at a time. The target exits non-zero when any figure is missing, or is over the lowest binding limit of the rows held at vref 0.5 and 0.85 V in the locked limits (3 ns for each delay, 150 uA for each supply current).

signoff/crossings.toml includes the project's configuration and adds the corners sf_0c, sf_85c, fs_0c and fs_85c, with the supply and parameters of the sign-off corners. The delay runs pin od to 20 mV, because the stretch rows at 10 mV would otherwise add a run of their own at each case. Neither `make`, `make test` nor `.ci/run` reads this configuration.

The configuration also holds the headroom testbench, which sets vp = vm = vref and prints the drain voltage, the drain saturation voltage V_DSAT (the vdss output of the PSP model) and their difference for the input pair M1 and M2, the preamp tail MB1 and the buffer tail MBT. A positive difference means saturation. It is run on the schematic, whose DC figures equal the extracted ones:

```
signoff sim signoff/crossings.toml headroom --schematic --corner tt_0c,tt_85c,ss_0c,ss_85c,ff_0c,ff_85c,sf_0c,sf_85c,fs_0c,fs_85c --at vref=0.5,0.65,0.85 --samples 0 -j 3
```

## Results

The delay and supply figures below were made by `make -j4 crossings CORES=0-3` on the views of commit 5104a82, the sized design with the short preamp nets of Layout of the comparator (signoff 1.6c, ngspice-45, one thread a run, 27 s wall). The sign-off corners beside them are from `signoff run signoff/comparator.toml` on the same views. All are on the extracted netlist.

### Delay

| corner | vref (V) | tpd_rise_ns | tpd_fall_ns |
| --- | --- | --- | --- |
| sf_0c | 0.5 | 2.864 | 3.585 |
| sf_0c | 0.85 | 2.779 | 3.094 |
| sf_85c | 0.5 | 3.415 | 4.151 |
| sf_85c | 0.85 | 3.423 | 3.815 |
| fs_0c | 0.5 | 2.430 | 2.790 |
| fs_0c | 0.85 | 2.542 | 2.589 |
| fs_85c | 0.5 | 2.777 | 3.172 |
| fs_85c | 0.85 | 4.399 | 4.308 |
| ss_85c, worst sign-off corner | 0.85 | 4.005 | |
| ss_85c, worst sign-off corner | 0.5 | | 3.955 |

Nine of the sixteen crossing delays miss 3 ns, and fs_0c meets it on both edges at both values of vref. Two cases are worse than every sign-off corner. At fs_85c with vref 0.85 V the rising delay is 4.399 ns, 10 % over the worst sign-off figure (4.005 ns, ss_85c with vref 0.85 V), and the falling delay is 4.308 ns against 3.955 ns. At sf_85c with vref 0.5 V the falling delay is 4.151 ns, 5 % over 3.955 ns. On the views of commit dc083fa, before the preamp nets were drawn short, the same two cases were the worst, at 4.505 and 4.249 ns (the report as committed in 03a5a05), and before the compact decision group at 5.746 and 5.717 ns (the report as committed in 0d5b3a2).

### Supply current

| corner | idd_out_high_ua | idd_out_low_ua |
| --- | --- | --- |
| sf_0c | 132.36 | 119.02 |
| sf_85c | 136.28 | 125.85 |
| fs_0c | 136.00 | 122.96 |
| fs_85c | 139.09 | 129.49 |
| ff_85c, worst sign-off corner | 143.13 | 139.05 |

All at vref 0.85 V. Every crossing is within the 150 uA limit and below ff_85c.

The comparator switches at every crossing, and no figure is missing.

### Headroom

From the headroom command above on the views of commit dc083fa. It runs on the schematic, which the layout does not change. The table gives V_DS - V_DSAT in mV (V_SD - |V_DSAT| for MBT) at the vref where each device is tightest: vref 0.85 V for the input pair, 0.5 V for the preamp tail and 0.85 V for the buffer tail.

| corner | M1 and M2, vref 0.85 V | MB1, vref 0.5 V | MBT, vref 0.85 V |
| --- | --- | --- | --- |
| tt_0c | 21.8 | 40.5 | -59.1 |
| tt_85c | -36.3 | 59.6 | -52.4 |
| ss_0c | 27.9 | -5.3 | -105.1 |
| ss_85c | -32.1 | 12.8 | -112.1 |
| ff_0c | 22.6 | 84.5 | 18.3 |
| ff_85c | -33.3 | 104.0 | 33.3 |
| sf_0c | 71.2 | 19.4 | -58.7 |
| sf_85c | 13.1 | 38.8 | -51.2 |
| fs_0c | -23.7 | 60.4 | -58.5 |
| fs_85c | -79.1 | 79.0 | -52.8 |

M1 and M2 give the same figures because the pair is balanced. At vref 0.5 and 0.65 V the pair keeps at least 88.5 mV, and MB1 keeps at least 120.6 mV at vref 0.65 and 0.85 V. The buffer tail MBT is in saturation only at ff_0c and ff_85c at every vref, because vop and vom sit at 0.42 to 0.57 V and the PMOS pair needs about 0.6 V between its source and its gates. The rising delay at fs_85c with vref 0.85 V, where the pair is furthest from saturation, is the longest of all the runs.

## Open items

- The delays miss 3 ns at every crossing but fs_0c, as they do at the sign-off corners. fs_85c at vref 0.85 V and sf_85c at vref 0.5 V are worse than every sign-off corner, so they must be kept as cases when the delay is mended (``own:crossings``).
- The input pair, the preamp tail and the buffer tail are out of saturation where the table above gives a negative figure, and the sizing does not hold their headroom yet (``own:input_pair_headroom``, ``own:preamp_tail_headroom``, ``own:buffer_tail_headroom``).
- The crossings of the capacitance-to-time interface are not run, because the interface is not built.
