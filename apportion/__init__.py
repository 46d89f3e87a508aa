"""apportion-cells: divider cells for IHP SG13G2, generated from parameter sets."""
