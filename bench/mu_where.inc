* Where mu is least
* Include it after mu has been computed in the current S-parameter plot. It leaves mu_freq_ghz, the frequency
* of the least mu over the whole sweep, and mu_band, the least mu from 1 to 5 GHz.

* Find the frequency of the least value
let mu_least = vecmin(mu)
let mu_freq_ghz = -1
let point = 0
let points = length(mu)
while point < points
  if mu[point] = mu_least
    let mu_freq_ghz = real(frequency[point])/1e9
    break
  end
  let point = point + 1
end

* Find the least value inside the band
let mu_band = 1e9
let point = 0
while point < points
  let hz = real(frequency[point])
  if (hz >= 1e9) & (hz <= 5e9) & (mu[point] < mu_band)
    let mu_band = mu[point]
  end
  let point = point + 1
end
if (mu_freq_ghz < 0) | (mu_band > 1e8)
  echo "error: mu could not be located"
  set failed = 1
end
