# Design notes

Each note keeps one design failure met while building Cedrel, with its cause and its fix or the reason it stays open. Every figure in the notes comes from ngspice on the schematic netlists with the kit's device models; none is from an extracted layout or from the model, which do not exist yet. A note names the sign-off command and corner that gave its figures, or the block bench deck that was run outside the repository.
