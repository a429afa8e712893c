# Tables left behind by the drawn rings

The first convert run on the extracted rings used tables fitted to the schematic rings and stored p = 3 at tt with an offset saturated at -2048, for an error of 34.69 mV (`signoff sim signoff/railmeter.toml convert --corner tt`, extracted rings, before the tables were regenerated). The drawn R1 ran 21% slower than its schematic, so every table point had moved. Later, tables from the extracted rings of the first drawing put tt on codes 0 and 7 and read 60 mV once R2 had been lengthened (population bench). The tables are now generated from the extracted rings of the present drawing (`make -j3 population RING_NETLISTS=build/extracted`, then `make tables RING_NETLISTS=build/extracted`), and the training sweep reads its netlists from a snapshot whose digests it records, so any change of a ring needs those two commands again. The clean-clone CI run of commit b2c09b6 then stored p = 2 at tt and read 3.33 mV (with the analog clock source and 200 ps step cap of that time).
