* amp, extracted
