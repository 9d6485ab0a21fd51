# int1_boot_drive: attempt 2

A trial on top of attempt 1's bootsw (about 510 fF), not drawn and not adopted: the shared
bootstrap drivers grown, INT2's Xdv2 from nc = 4 to 12 and the adder's Xdvh from 3 to 8
(cells/int2.spice, cells/addnet.spice; bootdrv is not drawn). signoff sim of int1_loop at the five
corners, bootdrv_t at ss_cold and ff_hot, adder_t at ss_cold and ff_hot, int2_loop at ff_cold and
ff_hot and the model bench at ss_cold and tt.

- boot_drive_min did not move (0.852 at ff_hot to 0.898 VDD at ss_cold, as in attempt 1): the
  benches keep their own copies of the drivers, written at nc = 4 and 3 (benches/cb_probe.inc,
  which sets the held voltages of int1_loop; benches/bootdrv_t.sp; benches/int2_loop.sp), so they
  did not see the cells' new sizes. bootdrv_t read exactly its CI figures for the same reason.
- Copies of the generated decks with the benches' drivers at 12 and 8 (not signoff runs): 0.957
  VDD at ss_cold and 0.938 VDD at ff_hot (0.938 at reltol 1e-5 with 1 ns steps too); the least
  drive then belongs to the reference bootsw, Xrpp. In those copies bootdrv_stress_steady at
  ss_cold read 1.0000000744 VDD, over its bound: n of the nc = 12 driver still 121 nV over vdd in
  the steady window, the larger capacitor recharging through Mct too slowly.
- It rests on attempt 1's bootsw, which takes the dynamic range at ss_cold to 68.7 dB (68.72 dB
  with these drivers too, model bench).

Not adopted. Two things stand in the way of a fix by capacitance: the loss that the larger
bootsw capacitor brings to both integrators at ss_cold, whose cause is to be found, and the
benches' copies of the driver sizes, which must follow the cells (one shared parameter).
The row stays pending, measured and unmet; the open items (signoff/pending) give the best figure and the cause.
