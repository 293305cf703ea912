* package: the AUTIR macro's bond wires, for the benches (architecture, Supply and package).
* Every pad of the macro reaches the board through its own bond wire, modelled as 1 nH in
* series with 0.2 ohm; nothing else: no decoupling at the macro, no pad capacitance, no
* coupling between wires. Board side: board ground is node 0, brd_vdd the board's supply (an
* ideal {vdd} source in the bench) and brd_rfin the board's RF line (the bench's 50 ohm
* source). Macro side, the pads:
*   vdd      the macro's VDD (every block but the LNA; spice/supply.spice decouples it)
*   vdd_lna  the LNA's own VDD pad (spice/lna.spice decouples it next to the core)
*   vss      the macro's VSS, shared by every block and the LNA
*   vss2     the second VSS pad (joined to vss on the macro: spice/supply.spice)
*   rfin     RFIN's pad (the ladder's series capacitor C1 in spice/lna.spice)
.subckt package brd_vdd brd_rfin vdd vdd_lna vss vss2 rfin
* VDD pads, from the board supply
RWVDD brd_vdd wvdd 0.2
LWVDD wvdd vdd 1n
RWVDDL brd_vdd wvddl 0.2
LWVDDL wvddl vdd_lna 1n
* VSS pads, from board ground
RWVSS 0 wvss 0.2
LWVSS wvss vss 1n
RWVSS2 0 wvss2 0.2
LWVSS2 wvss2 vss2 1n
* RFIN's pad, from the board's RF line
RWRF brd_rfin wrf 0.2
LWRF wrf rfin 1n
.ends package
