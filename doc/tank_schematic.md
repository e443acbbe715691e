# Tank row on the schematic

Copied unchanged from `build/signoff/sro_core_schematic/spec/table.md`, written by `signoff sim signoff/sro_core.toml tank --schematic --out build/signoff/sro_core_schematic` at commit ab39c22 at the three corners (tt; ss, 0.70 V, 70 C; ff, 0.80 V, 0 C). The figures of each corner are in `doc/sro_core.md`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Resonance of the nearest bank code, distance from 403.5 MHz (inside 402 to 405 MHz) | at most 1.5 | 0.3032 | MHz | tt | 0.11045 | 0.3032 | met on the schematic |
