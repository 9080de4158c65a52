Decks of the second set of review cases (Design review, second review). Each was run on its own with the kit's `.spiceinit` beside it and `PDK=ihp-sg13g2`; the figures in the design review come from these runs.
