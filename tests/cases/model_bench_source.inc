* Source of the divider decks
vin in 0 1
