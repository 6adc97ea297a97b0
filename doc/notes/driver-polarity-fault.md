# The driver-polarity fault as a drawn slip

The planted fault `driver_polarity` of signoff/rect_core.toml patches the
schematic only: the output stage XMD4N and XMD4P takes GX in place of DRV.
On the drawn core LVS catches it, as it would catch any schematic edit, so it
does not show that a wrong driver polarity is caught by what it breaks.

We drew it as a slip of the schematic and the layout script alike. In the
script the output stage's gate head moves from the DRV track to the GX track,
the GX track runs on to it, and the DRV stub and its contact go. The
comparator is one cell placed twice, so both sides change. The fault entry
then builds the layout and names `spec:core_pce_fast`. The patch and the
entry are in the history at commit 5f507b7, which is not applied.

| Check on the patched copy | Result |
|---|---|
| LVS against the patched schematic | match, 219 devices and 6 ports |
| LVS against the shipped schematic | mismatch on GX of both comparators |
| DRC, KLayout and Magic | clean |
| `core_pce_fast`, with four calibration passes | no value: the terminal peak is 3.95 V after the fourth pass, 9.7% over target, and the post script fails its level check |
| `core_pce_fast`, with eight passes | missed: 2.88% at tt (limit 65%), reverse charge 89.3%, lateness 36.9 ns |
| the fault in `signoff run signoff/rect_core.toml` with eight passes | caught by `core_pce_fast`: 2.88, 3.01, 3.32 and 2.72% at tt, ss_cold, ss_hot and ff_hot |

A run that ends on a failed level check gives no figure, and signoff counts a
run without a figure as no catch. With the switch conducting backwards the core
needs 6.7 to 8 times the first guess of the EMF and reaches its level only on
the sixth calibration pass, so each corner took about 370 s of one ngspice
thread against 172 s for the shipped core, about 1,480 CPU seconds for the
fault. These runs were made on a scratch worktree of commit 32c17bc while
other runs shared the cores.

The sign-off run of the shipped core took 150.8 CPU minutes and 24.6 minutes
on this machine (CPU note), so the drawn fault would bring it near 178 CPU
minutes and over 30 minutes of wall time. The fault therefore stays the
schematic slip that LVS catches until the sign-off has room for it. Cheaper
ways to reach it are a calibration that takes its slope from the first two
passes, which would bring the broken core to its level in fewer passes, or
CPU taken out of the longer benches.
