"""UGLI: multiple-input switching checks for the IHP sg13g2_stdcell Liberty."""
