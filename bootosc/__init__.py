"""Boot oscillator measurements, benches and model"""
