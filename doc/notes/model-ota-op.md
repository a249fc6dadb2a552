# Model bench: the lone OTA's operating point at code 7

The first whole run with the model bench failed at tt. The bench's first deck, one extracted OTA
with its outputs held at vcm, stopped at code 7: the operating point of the AC analysis failed
through gmin stepping, source stepping and the transient start, so the figures model.cutoff_error_pct
and model.cm_err_mv had no value at tt. The same deck had passed at tt before the leaf schematics
were redrawn.

## Cause

- The redraw left every device and connection of cenota_bias as it was but changed the order of
  its netlist lines, so the matrix is ordered differently.
- The deck runs under the header's KLU solver. With the new order, the operating point at code 7
  and vdrive = 0 fails from a cold start, although the DC sweep of the same code passes through
  0 V from its neighbouring points.

## Fix

- The one-OTA deck runs with `.options sparse`, as the noise and transient decks already do. It
  then converges at every code at tt, ss and ff, and gives the same Gm as before (checked with
  `signoff sim signoff/cenota.toml model --corner tt`).
- The ladder and capacitor-bank decks keep KLU, which the ladder's operating point needs.
