# cedrel_core layout: floating dummy capacitors

The pair's ring of dummy capacitors was shorted plate to plate on metal4 but tied to nothing else.
LVS dropped the shorted dummies and matched, but the extracted core then had a node with only capacitors on it, and the DC solve of the core's ratio bench stopped on a singular matrix at that node (`signoff sim signoff/cedrel_core.toml ratio --corner tt`).
The ring now reaches the vss bus through one metal4 line from its lower left unit.
