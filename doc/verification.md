# Verification records

These runs sit outside CI. Each was run once with `signoff sim` on the schematic, from the make
target named in its heading, at commit 49ea5a0 of this repository unless the heading names another
(the bias block has not changed since 92ba2b5).

## Pattern start (make r2-start, design review R2)

prbs at ss_cold and vcm 1.2 V, with the PRBS7 pattern starting on a zero (the signed-off bench)
and on a one (prbs_start_one).

| Start | eye_ui | tr_ps | tf_ps | asym_pct | bit_errors | offset_mv |
|---|---|---|---|---|---|---|
| zero | 0.9639 | 76.27 | 68.32 | 11.0 | 0 | 11.83 |
| one | 0.9589 | 76.30 | 68.44 | 10.9 | 0 | 6.39 |

The edges and the eye agree within 0.005 UI. The slicer offset depends on the start and is above
its 10 mV target on a zero start, as the slicer_offset row shows. The run at ss_hot with 1.2 us
of settling has not been made.

## Codes 15 and 15 (make r4-codes15, design review R4)

output_codes15 at ss_cold. The margin is VDS less VDSAT of the tails and cascodes on both the
laser and dummy sides (the on switches are in triode by design).

| State | Laser mA | 20 x SENSE mA | Error | OUT V | Least margin |
|---|---|---|---|---|---|
| forced one | 9.177 | 9.151 | -0.29% | 1.691 | 0.103 V |
| forced zero | 2.744 | 2.729 | -0.57% | 1.264 | 0.079 V (dummy-side push cascode) |

20 x SENSE is within 1% of the laser current in both states. At ss_hot, run once from the
block bench, the push cascode is 0.1 V into triode at codes 15 and 15 while the laser current
and SENSE hold, so ss_hot is not covered by this target.

## Bias currents (make bias-corners, design review R1, at commit 92ba2b5)

bias_dc at nominal codes and at code 15. share is the standing IMOD/2 share, pull the pull tail,
and the difference is a percentage of IMOD/2.

| Corner | IBIAS mA | Error | share mA | pull mA | share - pull | code 15 share - pull |
|---|---|---|---|---|---|---|
| tt | 1.8224 | -0.42% | 2.1635 | 2.1620 | 0.07% | 0.37% |
| ss_cold | 1.8278 | -0.12% | 2.1727 | 2.1669 | 0.26% | 0.61% |
| ss_hot | 1.8307 | +0.04% | 2.1755 | 2.1723 | 0.15% | 0.56% |
| ff_cold | 1.8150 | -0.82% | 2.1516 | 2.1530 | -0.06% | 0.16% |
| ff_hot | 1.8207 | -0.51% | 2.1584 | 2.1641 | -0.26% | 0.04% |

IBIAS holds its 1.5% budget and the share and pull tail hold their 0.5% budget at nominal codes.
At code 15 the difference reaches 0.61% at ss_cold.

## Supply order (make supply-order, design review R5, at commit 1a8f1d1)

startup_vccd_first ramps VCCD over 1 us and then VDDA, with the bench reference, 1 us later, at
codes 10 and 10 in normal mode with idle inputs. Settling is counted from VDDA at 90%, and the
peak is the junction current after VDDA is up. startup_vccd_open leaves VCCD on 100 Mohm to
ground and ramps VDDA alone, at codes 10 and 10, forced one.

| Corner | Settle ns | Peak mA | Peak at ns | Final mA | Open VCCD V | Open peak mA | Open mean uA |
|---|---|---|---|---|---|---|---|
| tt | 265 | 10.37 | 155 | 6.153 | 0.167 | 1.20 | 0.13 |
| ss_cold | 454 | 8.43 | 310 | 6.174 | 0.155 | 1.27 | 0.25 |
| ss_hot | 411 | 7.98 | 267 | 6.180 | 0.168 | 1.69 | 0.10 |
| ff_cold | 502 | 9.36 | 193 | 6.123 | 0.170 | 1.63 | 0.16 |
| ff_hot | 377 | 9.34 | 194 | 6.143 | 0.179 | 1.92 | 0.17 |

With VCCD first the channel settles within the startup row's 1000 ns at every corner, but the
junction current overshoots to 8 to 10.4 mA (11.9 mA at ff_hot with a 0.2 ns step) while the
decision stage resolves its idle state, as the design notes describe. With VCCD open, hold stays
asserted and the laser stays dark apart from the sub-nanosecond spikes of the VDDA ramp.

## Not run yet

- The block benches at the crossings (`make crossings`): slow and cold at 3.6 V, fast and hot
  at 3.0 V, and passives against transistors.
- Mismatch on the bias block alone, and on the forced-zero SENSE current.
