"""rhotick's clock measurement: product code that turns a bench's waveform into figures."""
