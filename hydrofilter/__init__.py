"""hydrofilter measurement helpers and behavioural model."""
