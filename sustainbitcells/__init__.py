"""SKY130 layout primitives for a memory that retains and reads data at 0.6 V."""
