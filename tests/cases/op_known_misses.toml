# =============================================================================
# op_known_misses.toml  .op misses of ra_cl that stand, with their reasons
# =============================================================================
