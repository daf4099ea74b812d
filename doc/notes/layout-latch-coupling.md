# layout: the extracted latch decided SN later than SP

Seen: core_clkl on the extracted core (signoff/papcal_core.toml, before the fix), CLKL to SP
and SN: 226 and 240 ps at tt, 270 and 285 ps at ss; the schematic gives equal times (203 ps,
230 ps). Wiring per node: OB 8.6 fF against OA 6.6 fF, DB 4.8 against DA 4.2 fF.

Cause: asymmetric neighbours in the latch's channel. OB's track ran beside CLKB (2.9 fF of
coupling, OA 0.2 fF); DA's and DB's levels differed, one beside CLKL and CLKB; over the pair
DB sat beside T and the INA track (OUTN), DA beside T only, and DB's spine crossed the DA and T
tracks. Removing the DA and DB wire capacitance alone brought both times to 176-180 ps.

Fix: OA and OB twisted at the axis (each side's own node on g0, the other's on g2, a track
apart), so CLKB lies beside both for equal lengths; a VSS track between CLKB and DA | DB; DA and
DB on one level with mirrored spines beyond the pair's tracks; VDD tracks on the outer sides of
DA and DB over the pair; B's stripes turned so that DA faces DB and T faces VDD.
After: SP and SN within 3 ps at tt, ss and ff. With the latch's present sizes, CLKL to SP or SN
on the extracted core is 233, 285 and 224 ps at tt, ss, ff (schematic, no wires: 211, 245, 212 ps):
`signoff sim signoff/papcal_core.toml core_clkl --corner ss`.
