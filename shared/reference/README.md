# Reference documents

These documents were copied here unchanged. Cite them by title and section.

| Title | Authors | File |
|---|---|---|
| Advanced Compact Model for Short-Channel MOS Transistors | O. C. Gouveia-Filho, A. I. A. Cunha, M. C. Schneider, C. Galup-Montoro | advanced-compact-mosfet-model-short-channel.txt |

The text was converted from the printed paper, so the equations are in LaTeX and the figures are missing. Where an equation looks garbled (Table I, rows F2 and C_gs(d)o), work from the derivation in the section that introduces it.
