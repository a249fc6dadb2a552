# Start-up transient at ss

The start-up bench at ss (3.0 V, 0 C, wcs passives) on the schematic of commit c3ed810 stopped
with "timestep too small, trouble with node vdd" 43.6 us after the start, just after the 10 us
ramp, and gave no figure. tt and ff settled in 0.30 ms.

## Cause

The same netlist with a 5 ns maximum step passes that point, so the stop is a time step that
Newton could not converge across, and "vdd" only names the first node that failed the test. At
43.6 us to 43.8 us every OTA is at code 0 with its buffer outputs near 0 V, and the inner nodes of
the open b0 and b1 branches (mid0a, mid0b, mid1a, mid1b, floating behind the switches MS0 and MS1)
fall from 1.5 V to 0.09 V at about 2 V/us as the branch units turn on. In the schematic these
nodes carried nothing but the junctions of one or two 0.3 um fingers and a 1 um switch, while the
estimated wire loads sat on ra, rb, mid and vg only.

## Fix

The OTA is now drawn, and every ladder bench simulates its extraction: the layout puts 11 fF to
13 fF of wiring on each of these branch nodes (15 fF on mid, 440 fF on the array gate). The
start-up then settles at ss in 0.346 ms (signoff sim, extracted OTA), and at the four crossings in
0.326 ms to 0.346 ms (doc/crossings.md). The 10 us supply ramp is unchanged.

The schematic of the leaves, which lost its estimated wire loads when the OTA was drawn, still
runs this transient very slowly (more than 25 minutes of one core at ss without finishing), so
the start-up figure is taken on the extracted OTA only, as every other ladder figure is.
