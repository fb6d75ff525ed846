"""ERAS: near-threshold datapath slices for the open IHP SG13G2 kit."""
__version__ = "0.1.0"
