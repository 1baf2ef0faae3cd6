| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency | at most 3.9 | 3.95 | GHz | ff temp=-40 | 3.2 | 3.95 | missed |
| highest frequency | at least 4.1 | 4.2 | GHz | ss temp=-40 | 4.2 | 4.7 | met |
| closed-loop bandwidth \| model | at least 0.6, at most 3 | 2.9 | MHz | ff | 0.8 | 2.9 | met |
| largest DNL with mismatch | at most 0.5 | 1.9 | LSB | tt sample 3 | 0.4 | 1.9 | missed on the schematic (stretch) |
| jitter | at most 1.5 | 0.21 | ps rms | tt | 0.21 | 0.21 | met |
| duty cycle after trim | at least 48.5, at most 51.5 |  | % |  |  |  | not measured |
| DIV edges to the bank | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met |
