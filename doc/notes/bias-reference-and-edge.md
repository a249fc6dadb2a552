# Reference switch and the bias block's nets on an en edge

## Reference switch

The bias block used to take the reference away with en low through a 2/1 um NMOS (MOFF) from iref
to vss. The SoC's 1 uA then kept flowing, 1,033 nA (3.41 uW) from iref's supply against 11.2 nA
from vdd at tt (design review case 5-2).

A 2/1 um NMOS switch MSW (gate en_out) now sits between the iref pin and the node ref of the ten
mirror diodes, and MOFF holds ref at vss with en low, so every mirror stays off. The switch drops
2 mV at 1 uA at tt. The outputs per unit of reference current did not move:

| Run | Current into the diodes | ibias_na | Per uA |
|---|---|---|---|
| before, commit 95a82b6 | 992.8 nA (1 uA less 7.2 nA in the bench's 100 Mohm to ground) | 101.46 | 102.20 |
| after, commits 0b06dcb and 80fcb3d | 1,000.0 nA from the PMOS copy | 102.18 | 102.18 |

Both are `signoff sim benches/crossings.toml bias_tb --corner tt` on the schematic. startup_us of
this bench rose from 7.88 us to 13.8 us, because the reference now reaches the diodes only once the
trigger has switched en_out.

## Reference in the benches

An ideal 1 uA with 100 Mohm in parallel would drive an open pin about 100 V high, so the fixtures
and block benches now feed iref from a cascoded sg13_hv_pmos copy (four 10/5 um devices) on
vrefsupply. Its diodes take the ideal 1 uA from a separate source vrefmirror, so vrefsupply
delivers only the current that enters the pin.

- With the pin at the diode voltage (0.63 V to 0.79 V) the copy delivers 1,000.0 nA at tt, ss and
  ff, within 0.0002%.
- With en low the pin rises to the reference supply (3.3 V, 3.0 V and 3.6 V), and vrefsupply
  delivers 29 fA at tt, 6 fA at ss and 1.6 pA at ff.
- We kept the 100 Mohm across the copy in the ladder fixtures and ota_tb. It stands for the
  reference's output resistance and adds 25.8 nA at tt, as it always did, so the code table and the
  trimmed cutoffs keep the reference they were set with. Without it the cutoffs of every code fell
  by 1.3% to 1.5% (`signoff sim signoff/cenota.toml sweep --corner tt` on commit 0b06dcb, 366.1 Hz
  at code 7 against 370.9 Hz). With en low it carries nothing, because the pin sits at the
  reference supply. bias_tb and the review deck feed the copy's 1 uA alone.
- The pin has no pad capacitance in the benches. With 1 pF on it, the charge of the pad at the
  reference supply went into ref when the switch closed, and pc rose 160 mV to 220 mV above vdd on
  en rising (edge bench at tt, ss and ff on commit 9cf2c83). The drawn top must keep the pad and
  route of iref small, or the block needs a slower switch.
- The copy draws mismatch in the sampled rows like any kit device.

## Nets of the bias block on an en edge

On en falling, pr and po0 to po11 (between the output mirrors and their cascodes) went 0.35 V above
vdd at tt, code 7, 10 us edge (`signoff sim signoff/cenota.toml edge --corner tt --at code=7 --at
edge=10e-6` on commit 95a82b6). MUB pulls pb to vdd and MUC pulls pc to vdd at the same time, so po
is left between two off devices, and the charge that the cascode gives up as pc rises lands on it.
The same bias block in the OTA fixture with the PMOS copy showed more (scratch runs of the edge deck
at tt and ss):

| Net | 10 us edge | 10 ns edge |
|---|---|---|
| pr, po0 to po11 | 347 mV above vdd (tt), 318 mV (ss) | |
| stackp | 322 mV below vss (ss) | 9.9 V below vss |
| stackn | | 6.5 V above vdd |
| trip | | 1.4 V above vdd |

The 10 ns figures come from the trigger's 20 um and 40 um channels, whose gate charge the
quasi-static model hands to the small inner nodes at once. A 10 us edge at ss still pushes stackp
below vss, because the gates of MSP1 and MSP2 couple it down before MSP1 conducts.

The fixes:

- PMOS holds MUR and MUO0 to MUO11 (0.3/0.5 um, gate en_out) tie pr and every po to vdd with en
  low. A 1/1 um hold gave 0.39 V above vdd at ss on en rising, from its own channel charge.
- en reaches the trigger through RIN (1 Mohm of rhigh) and CIN (0.5 pF of MIM), so that a 10 ns
  edge arrives in about 1 us.
- The trigger keeps its W/L ratios with short channels: MSP1 and MSP2 0.45/3 um, MSN1 and MSN2
  0.3/6 um, MSPF and MSNF 0.3/12 um. Its thresholds barely moved (see the note on the logic pins).
- MCAP (a 2/2 um PMOS, 18 fF from stackp to vdd) holds stackp. Without it stackp went 130 mV below
  vss at ss, code 3, 10 us.
- CTRIP (100 fF of MIM on trip) slows the snap of the short trigger. Without it the edge bench
  stopped with "timestep too small" at tt and ff on a 10 us edge, as did the threshold bench at ff
  (commit 9cf2c83).

The code stages added with the logic pins brought their own edge cases, which shaped them:

- A first NAND of en and the code pin, with 40 um channels, put its inner node 8.7 V above vdd on
  en rising. The gating devices now see no long channel, and b0 to b2 take their high level from
  en_late, one inverter after enb, so no node sits between two series devices.
- b0 to b2 fell ahead of the OTA holds when they followed en_out, and the array's b2 switch node
  went 0.42 V below vss. Taking them from en_late and enb puts their fall after the holds. With
  MLN and MDS at 1/1 um and 0.3/1 um, sw2 still went 0.32 V below vss at ff, code 7 (commit
  9e91557). At 0.3/5 um both let b fall a few hundred ns after enb, and sw2 stays within 44 mV.
- CB0 to CB2 (100 fF each) slow b on an en edge. Without them codeb went 169 mV below vss at ff.

Worst net of the bias block (xbias.*) and the worst excursion of the run, from `signoff sim
signoff/cenota.toml edge --corner C --at code=N --at edge=E` on commit 80fcb3d (extracted OTA,
schematic bias block). The worst nets of the runs are the OTA's own (xota.xout_dn on en rising),
which another change covers.

| Corner | Code | Edge | Worst net of the bias block | Excursion | Worst of the run |
|---|---|---|---|---|---|
| tt | 3 | 10 ns | xbias.en_late | 47.4 mV below vss | 757.2 mV (xota.xout_dn) |
| tt | 3 | 10 us | xbias.codeb0 | 46.2 mV below vss | 756.3 mV (xota.xout_dn) |
| tt | 7 | 10 ns | xbias.en_late | 47.4 mV below vss | 757.1 mV (xota.xout_dn) |
| tt | 7 | 10 us | xbias.codeb1 | 44.9 mV below vss | 756.5 mV (xota.xout_dn) |
| ss | 3 | 10 ns | xbias.en_late | 50.9 mV below vss | 643.9 mV (xota.xout_dn) |
| ss | 3 | 10 us | xbias.en_late | 44.6 mV below vss | 643.6 mV (xota.xout_dn) |
| ss | 7 | 10 ns | xbias.en_late | 48.3 mV below vss | 643.9 mV (xota.xout_dn) |
| ss | 7 | 10 us | xbias.en_late | 44.4 mV below vss | 643.6 mV (xota.xout_dn) |
| ff | 3 | 10 ns | xbias.codeb0 | 57.9 mV below vss | 850.7 mV (xota.xout_dn) |
| ff | 3 | 10 us | xbias.codeb0 | 57.2 mV below vss | 846.2 mV (xota.xout_dn) |
| ff | 7 | 10 ns | xbias.codeb1 | 56.3 mV below vss | 851.1 mV (xota.xout_dn) |
| ff | 7 | 10 us | xbias.codeb1 | 55.7 mV below vss | 846.3 mV (xota.xout_dn) |

Every net of the bias block stays within 58 mV of the rails. On en falling the worst net of the
runs is the OTA's xota.xcmfb_ldn (315 mV to 402 mV above vdd, 363 mV at tt, code 7, 10 us before
the change), and the array's sw2 is not among the five worst.
