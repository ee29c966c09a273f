"""HUSK product code: ngspice raw reader, terminal-stress extractor and negative-resistance calculator."""
