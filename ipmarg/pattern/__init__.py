"""The transistor-level pattern test (issue 11): pattern files, stimulus, bench, result reader, wake bisection."""
