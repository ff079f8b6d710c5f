# MUSTH design notes

These notes keep each design failure met while building MUSTH, with its cause and fix, and the figures of block runs that the datasheet does not carry.

## Bootstrapped switch

### On-resistance against input

The block bench `benches/blocks/bootswitch.sp` holds the far side of S1 5 mV below its input and reads the current at the end of the eighth track phase. It was run at four corners of process, temperature and supply.

| Corner | R at 0.6 V (ohm) | Even part (ohm) | Change 0.4 to 0.8 V (ohm) | Gate boost (V) | Cycles to boost within 1% |
|---|---|---|---|---|---|
| tt, 27 C, 1.8 V | 48.3 | -0.07 | 3.5 | 1.53 | 2 |
| ss, -40 C, 1.7 V | 48.7 | 0.03 | 5.0 | 1.46 | 2 |
| ss, 85 C, 1.7 V | 69.1 | -0.02 | 6.5 | 1.45 | 2 |
| ff, -40 C, 1.9 V | 25.5 | -0.02 | 1.3 | 1.62 | 2 |

The even part, R(vcm + x) + R(vcm - x) - 2R(vcm), stays far inside its 3 ohm budget and the total change inside 15 ohm. The change is almost linear in the input, because it comes from the body effect on the threshold, and the linear part cancels between the two sides. The gate boost is 0.85 vdd, set by the 400 fF bootstrap capacitor against about 70 fF on the gate node.

### Gate stuck half-way in hold at ss, 85 C

At ss, 85 C and 1.7 V the first bench showed the boost alternating between 1.45 V and 1.29 V from one cycle to the next. In every second hold phase the switch gate stalled near 0.85 V. M8 stayed on because its gate node p was held at the grounded bottom plate by M9, whose own gate is the half-discharged switch gate. M4, which should park p on the top plate, was off because the top plate had sagged to 1.42 V through M8 and the discharge pair, which left M4 below threshold. The loop is stable, so it draws current from the bootstrap capacitor all through hold.

We added M6, a small PMOS from vdd to p with its gate on trk. It pulls p to vdd as soon as trk falls, so M8 turns off whatever the switch gate is doing. In track its gate is at vdd and it stays off. After the change every hold phase discharges the gate to zero at all four corners.
