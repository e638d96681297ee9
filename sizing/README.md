# Sizing tables

The tables in `tables/` are sweeps of the kit's `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8` in ngspice, at the tt, slow and fast corners of the sign-off configuration. They come from the device models alone, with no layout. You can remake them with `make sizing` (or `python3 sizing/gmid.py`), which takes a few minutes and keeps its decks and logs in `build/sizing/`. The script finds the models under `$PDK_ROOT/sky130A` (default `/opt/pdk`).

## gm/ID tables

`gmid_<device>_<corner>.csv` holds one row for every 25 mV of gate-source voltage from 0 V to the corner supply, at L = 0.15, 0.3 and 1.0 um. Every transistor is 2 um wide with its drain at half the corner supply. Voltages and currents are magnitudes, so the PMOS rows read the same way as the NMOS rows.

| column | meaning |
| --- | --- |
| `l_um` | channel length (um) |
| `vgs_v` | gate-source voltage (V) |
| `id_a` | drain current (A) |
| `gm_id_per_v` | gm/ID (1/V) |
| `id_w_a_per_um` | current density ID/W (A/um) |
| `gm_gds` | intrinsic gain gm/gds |
| `ft_hz` | transit frequency gm / (2 pi Cgg) (Hz) |

Cgg is taken from the gate current of a 1 MHz small-signal analysis at each bias, so it includes the overlap capacitance that the model's own `cgg` leaves out. The fT column therefore reads somewhat lower than a figure computed from the model's intrinsic capacitance.

## Inverter delay tables

`inverter_delay_<corner>.csv` gives the fan-out-of-2 delay of an inverter (NMOS 1 um, PMOS 2 um wide) against its supply from 0.7 to 1.8 V in 50 mV steps, at L = 0.15 and 0.3 um and at the corner's temperature. The inverter under test is driven by an identical inverter on the same supply and drives two more. Delays are taken between the 50 % points of its input and output.

| column | meaning |
| --- | --- |
| `l_um` | channel length (um) |
| `vdd_v` | supply (V) |
| `tphl_ps`, `tplh_ps` | falling and rising output delay (ps) |
| `delay_ps` | mean of the two (ps) |
| `tphl_4ff_ps`, `tplh_4ff_ps`, `delay_4ff_ps` | the same with 4 fF more on the output, the least load of a ring node (ps) |

At low supply the delay grows to microseconds, so the script lengthens the input pulse in steps of eight until both edges settle inside it.

## Points to note

The following figures come from the device models, in the run of `python3 sizing/gmid.py` that made the committed tables.

| figure | tt | slow | fast |
| --- | --- | --- | --- |
| NMOS L = 0.3 um, current density at gm/ID = 10/V | 14 uA/um | 9.2 uA/um | 20 uA/um |
| PMOS L = 0.3 um, current density at gm/ID = 10/V | 3.4 uA/um | 1.9 uA/um | 4.9 uA/um |
| inverter L = 0.15 um, FO2 delay at 1.2 V | 80 ps | 87 ps | 73 ps |
| inverter L = 0.3 um, FO2 delay at 1.2 V | 337 ps | 279 ps | 441 ps |
| inverter L = 0.3 um, FO2 delay at 1.8 V | 98 ps | 115 ps | 85 ps |

Below about 1.3 V the fast corner is the slowest one for L = 0.3 um, because it is simulated at -40 C, where the thresholds are highest. A ring supplied from a low node must therefore be checked at the fast corner as well as the slow one. The PMOS at L = 0.15 um has a gm/gds of 8 or less at every bias and should not be used as a current source.
