* Stand-ins for cap_multiplier with a known admittance, for testing the bench's measurements
* IREF is pulled up, so that the charge pump's IMULT output has current to sink
* Numbers: 2 pi = 6.283185307, tan(10 deg) = 0.1763269807, tan(20 deg) = 0.3639702343

* Parallel: 20 C with a conductance that takes 10 deg at 20 kHz, so the least lag is at 20 kHz
.subckt fake_parallel VDD VSS IREF TRIM VMULT
c1 VMULT VSS {20 * cref}
r1 VMULT VSS {1 / (6.283185307 * 20e3 * 20 * cref * 0.1763269807)}
rbias VDD IREF 100k
.ends

* Series: 20 C behind a resistor that takes 20 deg at 500 kHz, so the least lag is at 500 kHz
.subckt fake_series VDD VSS IREF TRIM VMULT
c1 VMULT mid {20 * cref}
r1 mid VSS {0.3639702343 / (6.283185307 * 500e3 * 20 * cref)}
rbias VDD IREF 100k
.ends
