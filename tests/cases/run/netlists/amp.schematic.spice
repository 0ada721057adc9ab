* amp
