// VIELO bring-up library
#include "vielo_bringup.h"

namespace {

bool has_hooks(const vielo_device &device) {
  return device.read != nullptr && device.write != nullptr && device.wait != nullptr;
}

vielo_status usable(const vielo_device *device) {
  if (device == nullptr) {
    return VIELO_BAD_ARGUMENT;
  }
  return has_hooks(*device) ? VIELO_OK : VIELO_NULL_HOOK;
}

bool ratio_valid(unsigned ratio) {
  return ratio >= VIELO_RATIO_MIN && ratio <= VIELO_RATIO_MAX;
}

vielo_status read_register(const vielo_device &device, uint8_t address, uint8_t &value) {
  return device.read(device.user, address, &value) == 0 ? VIELO_OK : VIELO_BUS_ERROR;
}

vielo_status write_register(const vielo_device &device, uint8_t address, uint8_t value) {
  return device.write(device.user, address, value) == 0 ? VIELO_OK : VIELO_BUS_ERROR;
}

vielo_status wait_cycles(const vielo_device &device, uint32_t cycles) {
  return device.wait(device.user, cycles) == 0 ? VIELO_OK : VIELO_BUS_ERROR;
}

// Switch the IP off and keep the failure's own code.
vielo_status switch_off(const vielo_device &device, vielo_status failure) {
  return write_register(device, VIELO_CTRL, 0) == VIELO_OK ? failure : VIELO_BUS_ERROR;
}

// Keep the causes of the error state, which switching off clears, then switch off.
vielo_status calibration_failed(vielo_device &device) {
  uint8_t causes = 0;
  vielo_status status = read_register(device, VIELO_ERROR, causes);
  if (status != VIELO_OK) {
    return status;
  }
  device.error = causes;
  return switch_off(device, VIELO_CALIBRATION_FAILED);
}

// A write takes effect in the logic one or two cycles after it lands.
vielo_status write_and_settle(const vielo_device &device, uint8_t address, uint8_t value) {
  vielo_status status = write_register(device, address, value);
  if (status != VIELO_OK) {
    return status;
  }
  return wait_cycles(device, VIELO_SETTLE_CYCLES);
}

// NDIV clamps what it is given, so a read-back that differs is a bus fault.
vielo_status write_ratio(const vielo_device &device, unsigned ratio) {
  vielo_status status = write_register(device, VIELO_NDIV, static_cast<uint8_t>(ratio));
  if (status != VIELO_OK) {
    return status;
  }
  uint8_t stored = 0;
  status = read_register(device, VIELO_NDIV, stored);
  if (status != VIELO_OK) {
    return status;
  }
  return stored == ratio ? VIELO_OK : VIELO_BUS_ERROR;
}

vielo_status read_output(const vielo_device &device, uint8_t address, uint8_t *value) {
  uint8_t data = 0;
  vielo_status status = read_register(device, address, data);
  if (status == VIELO_OK && value != nullptr) {
    *value = data;
  }
  return status;
}

// Poll STATE until band search has handed over to lock wait.
vielo_status await_search(vielo_device &device, uint8_t *band) {
  for (unsigned poll = 0; poll < VIELO_POLL_LIMIT; ++poll) {
    vielo_status status = wait_cycles(device, VIELO_POLL_CYCLES);
    uint8_t state = 0;
    if (status == VIELO_OK) {
      status = read_register(device, VIELO_STATE, state);
    }
    if (status != VIELO_OK) {
      return status;
    }

    if (state == VIELO_STATE_ERROR) {
      return calibration_failed(device);
    }
    if (state == VIELO_STATE_LOCK_WAIT || state == VIELO_STATE_TRIM ||
        state == VIELO_STATE_READY) {
      return read_output(device, VIELO_BAND, band);
    }
  }
  return switch_off(device, VIELO_TIMEOUT);
}

// Poll STATUS until the loop is locked and trimmed.
vielo_status await_ready(vielo_device &device) {
  for (unsigned poll = 0; poll < VIELO_POLL_LIMIT; ++poll) {
    vielo_status status = wait_cycles(device, VIELO_POLL_CYCLES);
    uint8_t bits = 0;
    if (status == VIELO_OK) {
      status = read_register(device, VIELO_STATUS, bits);
    }
    if (status != VIELO_OK) {
      return status;
    }

    if (bits & VIELO_STATUS_ERROR) {
      return calibration_failed(device);
    }
    if ((bits & VIELO_STATUS_READY) && (bits & VIELO_STATUS_LOCK)) {
      return VIELO_OK;
    }
  }
  return switch_off(device, VIELO_TIMEOUT);
}

}  // namespace

extern "C" {

vielo_status vielo_init(vielo_device *device,
                        int (*read)(void *user, uint8_t address, uint8_t *data),
                        int (*write)(void *user, uint8_t address, uint8_t data),
                        int (*wait)(void *user, uint32_t reference_cycles),
                        void *user) {
  if (device == nullptr) {
    return VIELO_BAD_ARGUMENT;
  }
  device->read = read;
  device->write = write;
  device->wait = wait;
  device->user = user;
  device->error = 0;
  return has_hooks(*device) ? VIELO_OK : VIELO_NULL_HOOK;
}

vielo_status vielo_bring_up(vielo_device *device, unsigned ratio, uint8_t *band, uint8_t *dcc) {
  vielo_status status = usable(device);
  if (status != VIELO_OK) {
    return status;
  }
  if (!ratio_valid(ratio)) {
    return VIELO_BAD_ARGUMENT;
  }
  vielo_device &bus = *device;

  // start from off with a clean loss record
  status = write_and_settle(bus, VIELO_CTRL, 0);
  if (status == VIELO_OK) {
    status = write_ratio(bus, ratio);
  }
  if (status == VIELO_OK) {
    status = write_register(bus, VIELO_STATUS, VIELO_STATUS_LOL_SEEN);
  }

  // enable, then band search, lock and trim
  if (status == VIELO_OK) {
    status = write_and_settle(bus, VIELO_CTRL, VIELO_CTRL_ENABLE);
  }
  if (status == VIELO_OK) {
    status = await_search(bus, band);
  }
  if (status == VIELO_OK) {
    status = await_ready(bus);
  }
  if (status == VIELO_OK) {
    status = read_output(bus, VIELO_DCC, dcc);
  }
  return status;
}

vielo_status vielo_set_divide_ratio(vielo_device *device, unsigned ratio) {
  vielo_status status = usable(device);
  if (status != VIELO_OK) {
    return status;
  }
  if (!ratio_valid(ratio)) {
    return VIELO_BAD_ARGUMENT;
  }
  vielo_device &bus = *device;

  uint8_t control = 0;
  status = read_register(bus, VIELO_CTRL, control);
  if (status == VIELO_OK) {
    status = write_ratio(bus, ratio);
  }
  if (status != VIELO_OK || !(control & VIELO_CTRL_ENABLE)) {
    return status;
  }

  // the write restarts a running IP: wait for its search and relock
  status = wait_cycles(bus, VIELO_SETTLE_CYCLES);
  if (status == VIELO_OK) {
    status = await_ready(bus);
  }
  return status;
}

vielo_status vielo_band_search(vielo_device *device, uint8_t *band) {
  vielo_status status = usable(device);
  if (status != VIELO_OK) {
    return status;
  }
  vielo_device &bus = *device;

  uint8_t control = 0;
  status = read_register(bus, VIELO_CTRL, control);
  if (status != VIELO_OK) {
    return status;
  }

  // enable an IP that is off, restart one that runs
  uint8_t start = static_cast<uint8_t>((control & VIELO_CTRL_DCC_OVERRIDE) | VIELO_CTRL_ENABLE);
  if (control & VIELO_CTRL_ENABLE) {
    start |= VIELO_CTRL_RESTART;
  }
  status = write_and_settle(bus, VIELO_CTRL, start);
  if (status == VIELO_OK) {
    status = await_search(bus, band);
  }
  return status;
}

vielo_status vielo_duty_trim(vielo_device *device, uint8_t *dcc) {
  vielo_status status = usable(device);
  if (status != VIELO_OK) {
    return status;
  }
  vielo_device &bus = *device;

  uint8_t control = 0;
  uint8_t state = 0;
  status = read_register(bus, VIELO_CTRL, control);
  if (status == VIELO_OK) {
    status = read_register(bus, VIELO_STATE, state);
  }
  if (status != VIELO_OK) {
    return status;
  }
  if (!(control & VIELO_CTRL_ENABLE) || state == VIELO_STATE_OFF) {
    return VIELO_NOT_LOCKED;
  }
  if (state == VIELO_STATE_ERROR) {
    return calibration_failed(bus);
  }
  const uint8_t running = static_cast<uint8_t>(control & ~VIELO_CTRL_DCC_OVERRIDE);

  // on the way to lock: the logic trims after lock unless the override skips it
  if (state != VIELO_STATE_READY) {
    if (control & VIELO_CTRL_DCC_OVERRIDE) {
      status = write_register(bus, VIELO_CTRL, running);
    }
    if (status == VIELO_OK) {
      status = await_ready(bus);
    }
    if (status != VIELO_OK || !(control & VIELO_CTRL_DCC_OVERRIDE)) {
      return status == VIELO_OK ? read_output(bus, VIELO_DCC, dcc) : status;
    }
  }

  // Hold the present band through a restart, so that only lock and trim run again. The band
  // that search chose stays in the logic, so the override can go again afterwards.
  uint8_t band = 0;
  status = read_register(bus, VIELO_BAND, band);
  if (status == VIELO_OK) {
    status = write_register(bus, VIELO_BAND, band);
  }
  if (status == VIELO_OK) {
    status = write_and_settle(
        bus, VIELO_CTRL,
        static_cast<uint8_t>(running | VIELO_CTRL_BAND_OVERRIDE | VIELO_CTRL_RESTART));
  }
  if (status == VIELO_OK) {
    status = await_ready(bus);
  }
  if (status == VIELO_OK) {
    status = write_register(bus, VIELO_CTRL, running);
  }
  if (status == VIELO_OK) {
    status = read_output(bus, VIELO_DCC, dcc);
  }
  return status;
}

vielo_status vielo_read_status(vielo_device *device, uint8_t *status) {
  vielo_status result = usable(device);
  if (result != VIELO_OK) {
    return result;
  }
  vielo_device &bus = *device;

  uint8_t bits = 0;
  result = read_register(bus, VIELO_STATUS, bits);
  if (result != VIELO_OK) {
    return result;
  }
  if (status != nullptr) {
    *status = bits;
  }

  if (bits & VIELO_STATUS_ERROR) {
    result = read_register(bus, VIELO_ERROR, bus.error);
    return result == VIELO_OK ? VIELO_CALIBRATION_FAILED : result;
  }
  if (bits & VIELO_STATUS_LOL_SEEN) {
    result = write_register(bus, VIELO_STATUS, VIELO_STATUS_LOL_SEEN);
    return result == VIELO_OK ? VIELO_LOST_LOCK : result;
  }
  return (bits & VIELO_STATUS_LOCK) ? VIELO_OK : VIELO_NOT_LOCKED;
}

const char *vielo_status_name(vielo_status status) {
  switch (status) {
    case VIELO_OK:
      return "ok";
    case VIELO_BAD_ARGUMENT:
      return "bad argument";
    case VIELO_NULL_HOOK:
      return "null hook";
    case VIELO_BUS_ERROR:
      return "bus error";
    case VIELO_TIMEOUT:
      return "timeout";
    case VIELO_CALIBRATION_FAILED:
      return "calibration failed";
    case VIELO_LOST_LOCK:
      return "lost lock";
    case VIELO_NOT_LOCKED:
      return "not locked";
  }
  return "unknown status";
}

}  // extern "C"
