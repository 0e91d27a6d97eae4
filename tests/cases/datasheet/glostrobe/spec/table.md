| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency of the lowest band inside the control window | at most 500 | 346.1 | MHz | ff_n40C_1v89 | 181.8 | 346.1 | met on the schematic |
| least overlap of adjacent bands that together cover 500 to 800 MHz | at least 3 | 8.15 | % | ss_125C_1v71 | 8.15 | 25.48 | met on the schematic |
| integrated random jitter, 10 kHz to 25 MHz at 800 MHz; an estimate from ISF and .noise | at most 12 | 11.97 | ps | ss_125C_1v71 | 8.366 | 11.97 | met on the schematic |
| reset release to lock, band search included, worst N | at most 8 | 8.257 | us | ss_125C_1v71 | 7.237 | 8.257 | missed on the schematic (stretch) |
| peak reference-to-feedback edge offset over the last 20 reference cycles | at most 100 | 25.46 | ps | ff_n40C_1v89 ndiv=10 | 12.43 | 25.46 | met on the schematic |
| largest adjacent-phase spacing error at 800 MHz, mean + 3 sigma over mismatch samples, no trim | at most 25 | 24.083 | ps | tt_025C_1v80, 3sigma of 30 samples | 0.15597 | 24.083 | met on the schematic |
| largest \|reading - bench-measured duty\| over 45 to 55 % duty, mean + 3 sigma over mismatch samples, before trim | at most 1.5 |  | % |  |  |  | not measured |
| failed cases of the self-checking bench closed around the model | at most 0 | 0 |  | tt_025C_1v80 | 0 | 0 | met on the schematic |
