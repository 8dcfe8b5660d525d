"""liagm: gm/ID sizing, layout and sign-off of fully differential OTAs on sky130A."""
