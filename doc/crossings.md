# Crossings

The locked corners move process, supply and temperature together, so each block's shortest bench also runs at the crossings that the specification's ranges allow: slow and cold, fast and hot on a 3.0 V supply, and the bipolars at one process extreme with the resistors at the other. signoff/crossings/corners.toml holds the crossing corners, and `make crossings` runs them outside CI:

| bench | corners |
|---|---|
| startup, lvlshift, buffer, core_mismatch (no mismatch samples), stability | slow, fast_low |
| sweep, every code | fast_low, hbt_wcs_res_bcs, hbt_bcs_res_wcs |

No run of `make crossings` is recorded yet for this version, so the crossings stay open in signoff/pending.
