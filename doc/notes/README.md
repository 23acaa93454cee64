# Design notes

Each note keeps one design failure met while building Cedrel, with its cause and its fix or the reason it stays open. A note names the sign-off command and corner that gave its figures, or the block bench deck that was run outside the repository. Figures come from ngspice with the kit's device models on the schematic netlists, except where a note says that the core was extracted from its layout or that a figure is the model's.
