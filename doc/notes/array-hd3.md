# Array linearity and the gate replica

The array gates follow the midpoint, because the replica diode sits between VG and mid. The midpoint of two triode halves with a common gate is not the common mode of ra and rb. It drops by about v^2/(8 Vov) for a differential voltage v, at twice the signal frequency. The gate drops with it, and the conductance change multiplies the signal, so the array current gets a cubic term of about -v^3/(16 Vov). Even-order cancellation by the symmetric drive does not remove it.

## Runs

- `benches/blocks/array_tb.sp` prints `hd3_db` = 39.3 dB at tt, 27 C, 3.3 V for a 200 mV peak differential cosine (codes 0 to 3, 45.8 dB with b2). It is 38.6 dB to 40.5 dB at ss, 0 C, 3.0 V and ff, 70 C, 3.6 V. At 100 mV peak it is 51.6 dB, so it scales with the square of the amplitude.
- The sampled method was checked on an ideal cubic (i = v + 0.01 v^3 at 200 mV peak), which gave 80.0 dB against 80 dB expected.
- In a side run outside the project, 15 base units alone were driven with VG from an ideal source. With VG = mid + 1.37 V the HD3 was 42.6 dB. With VG held at a fixed 2.27 V, or at the true common mode plus 1.37 V, it was 64.5 dB. The gate tracking of the midpoint is therefore the main cause, and mobility effects limit a fixed gate to about 64 dB.

## What was tried

A hold stage was placed between the replica and the array gates: a PMOS level shift down from VG, a pseudo-resistor (PMOS pair) into a 1 pF cap_cmim, and a matched PMOS follower back up to VG. It removes the tracking at signal frequencies while VG still equals mid plus VGS(replica) at DC. It was not kept, for three reasons:

- The operating point did not converge without a nodeset on the hold node, and every transient-op fallback gave a wrong state.
- The hold node is set only by gmin and leakage, so its DC value was uncertain by several mV in ngspice. In silicon the junction leakage decides it.
- It adds about 8 devices and 66 nA per OTA, which leaves the 40-device limit at its edge.

## Open

The array meets every other row of its bench, but HD3 misses the 60 dB target at 200 mV peak. The fixes that remain change the OTA, not the array alone:

- A static common-mode reference for the replica source, for example a dummy follower driven from vcm with the buffer's follower geometry. The array would need one more port, and the sink of IG would move to that node.
- Keeping the differential swing at the array below about 100 mV peak, where the array gives 51.6 dB.
