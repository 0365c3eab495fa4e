"""ctdsm: measurement code of the modulator's benches."""
