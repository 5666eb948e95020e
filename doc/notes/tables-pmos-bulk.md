# Sizing tables: PMOS bulk at the supply

The first PMOS gm/ID tables read a threshold of 1.33 V at tt. The sweep held the source at 0 V and swept gate and drain negative, but tied the bulk to +vdd, so every PMOS point carried 1.8 V of reverse body bias.

The bulk now sits at the source, as for the NMOS sweep, and the tables were made again with `make tables`. The PMOS devices sized from the first tables (pump and its buffer) were sized with that offset in mind and were checked by their own benches, not by the tables.
