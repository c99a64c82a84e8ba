library (placeholder) { }
