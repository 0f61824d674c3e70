Testbench defaults that hid given parameters
============================================

The overstress testbench is the start-up deck at twice the minimum drive, and the chain testbench is the chain deck at 1.2 times the minimum drive. Both decks also set their own default of drive_factor with a ``.param`` line. quarel.run places the given parameters after the netlist and before the deck's body, and in ngspice the later ``.param`` wins, so the defaults hid the given values. A whole sign-off run gave identical device voltages for the start-up and overstress rows (2.583 to 2.616 V at every corner), and the chain row ran at the minimum drive instead of 1.2 times it.

The decks no longer set a parameter that the configuration gives, and quarel.run fails on a deck whose own ``.param`` line names a parameter given on its command line, with a test. With the given drive the overstress testbench at ff_hot reaches 3.29 V (schematic, ``signoff sim signoff/quarel.toml overstress --corner ff_hot``), which signoff/pending lists.
