"""ILKA domino standard cells for SKY130."""
