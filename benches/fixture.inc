* the regulator with EN tied to VIN
.include regulator.inc
ren vin en 10k
