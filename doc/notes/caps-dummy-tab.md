# Dummy top plates left open

A dummy's top plate is tied to its own bottom plate by a TopMetal1 tab over the MIM edge and a
TopVia1 outside it. The tab started 0.5 um inside the MIM edge, which reached the PCell's TopMetal1
at 8 um, where the PCell insets it by 0.22 um. At 6.14 um the PCell insets it by 0.55 um, so every
tab stopped 0.05 um short. DRC reported 122 TM1.b notches and LVS 122 top plates on nets of their
own. The script now reads the inset from the PCell that it places.
