# Band-pass filter measurement scripts
