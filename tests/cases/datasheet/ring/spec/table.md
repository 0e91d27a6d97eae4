| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| band 0 at the top of the control window, extracted ring loaded by its eight phase buffers | at least 800 | 916.98 | MHz | ss_125C_1v71 | 916.98 | 1592.9 | met |
