| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| rate 001 at 15 MHz within +20%, never below 13 MHz | at least 13, at most 18 | 21.6 | MHz | ss_cold_rc_low | 10.2 | 21.6 | missed on the schematic |
