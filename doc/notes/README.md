# Design notes

Each note records one design failure, with what was seen, its cause and its fix. Block-level decks named in the notes (op.sp, the loop and ramp decks, the scratch overload decks) were run on one block at a time while it was designed and are not kept in the repository. The channel benches in benches/ are kept, and a figure from them names its sign-off run.
