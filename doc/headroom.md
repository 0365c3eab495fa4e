# Headroom at 1.08 V, -40 C (design-review R5)

Source: `make tables` (scripts/gmid_tables.py), tables/gmid_{nmos,pmos}_{tt,ss_cold,ff_hot}.csv,
schematic-level device sweeps in ngspice 45 with the kit's sg13_lv models, W = 10 um, |Vds| = 0.3 V.

| device, L = 0.5 um | gm/ID 10 | gm/ID 15 | gm/ID 20 | Vdsat at gm/ID 10 |
|---|---|---|---|---|
| nmos Vgs, tt 27 C | 0.43 V | 0.34 V | 0.28 V | 0.19 V |
| nmos Vgs, ss -40 C | 0.53 V | 0.45 V | 0.40 V | 0.18 V |
| pmos Vsg, tt 27 C | 0.53 V | 0.45 V | 0.40 V | 0.18 V |
| pmos Vsg, ss -40 C | 0.62 V | 0.54 V | 0.50 V | 0.17 V |
| pmos Vsg, ff 125 C | 0.40 V | 0.29 V | 0.21 V | 0.20 V |

(Rows read from the tables at the nearest swept gate voltage, 10 mV steps.)

## Choices

- **Input common mode 0.30 V.** The OTA's virtual ground then sits near 0.36 V (R_IN to 0.30 V, the
  RDAC to its 0.5 V mean, R2 to the 0.5 V output common mode). A PMOS input pair at gm/ID 15 needs
  Vsg = 0.54 V at ss_cold, so its source is at 0.90 V and its tail keeps 0.18 V at VDD = 1.08 V: just
  above a tail's Vdsat of 0.17 V at gm/ID 10. An NMOS pair would need 0.45 V of Vgs above 0.36 V with
  no room for a tail at all: PMOS inputs, or a tail-less current-reuse pair where the tail margin is
  too thin.
- **OTA first stage:** PMOS input (or tail-less current reuse), loads NMOS. `ota_loop` prints the
  smallest saturation margin of the OTA's devices at each corner.
- **Output common mode 0.50 V = VREF/2**, the CDAC's mid level, so the C_S bottom plates carry no
  common-mode step at sampling.
- **Comparator input: PMOS pair** at 0.30 V, for the same reason as the OTA.
- **Top-plate switches: bootstrapped NMOS.** VIN per side spans 0.10-0.50 V. The first cut had the
  gate at VDD (0.58 V of drive at 0.50 V and 1.08 V) and the switch was 11.2 kOhm there at ss_cold:
  the top plate kept 84 mV of the largest D[n-1] step (design-review F1, `top_settle`). The gate now
  sits at VIN + 0.71 VDD in track (doc/failures/cdac-top-switch.md). The C_S bottom plates follow
  V_L near 0.5 V: transmission gates.
- 10 % of FO4 delay per bit of the SAR loop: FO4 of sg13_lv inverters is 64 ps at tt and 99 ps at
  ss_cold (tables/delay_*.csv).
