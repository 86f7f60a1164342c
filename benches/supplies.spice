* Supplies, references, pd held low and lp at its row's level
.include rails.spice
.include lp_pin.spice
