# Op-amp end dummies opened e5, e7 and xc

Two more fingers of 8 um length made the op-amp's NMOS load 16.8 um wider, and the second stage, the switches and the supply-well devices moved right by as much. The capacitor and the resistor bank stayed put, so LVS of scora_opamp found e5, e7 and xc open and pdb joined to vdd. The xc tab had left the second top plate, and the drops of the bank no longer met the e5 and e7 rails.

The fix places the capacitor from the pull-up's xc drain, so that the second top plate reaches 4 um past it, and the bank beside the capacitor moves with it. The script stops if either tab misses its plate.

The LVS figures come from `signoff run signoff/scora_opamp.toml --only drc,lvs` on the tree that became commit 2dcd648.
