/* VIELO bring-up library */
#ifndef VIELO_BRINGUP_H
#define VIELO_BRINGUP_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* register addresses */
#define VIELO_CTRL   0x00u
#define VIELO_STATUS 0x01u
#define VIELO_NDIV   0x02u
#define VIELO_BAND   0x03u
#define VIELO_DCC    0x04u
#define VIELO_COUNT  0x05u
#define VIELO_STATE  0x06u
#define VIELO_ICP    0x07u
#define VIELO_ACCEPT_LO 0x08u
#define VIELO_ACCEPT_HI 0x09u
#define VIELO_OVR_INDEX 0x0Au
#define VIELO_OVR_CODES 0x0Bu
#define VIELO_ERROR  0x0Cu
#define VIELO_TABLE  0x10u

/* CTRL fields (restart is a write-only pulse and reads 0) */
#define VIELO_CTRL_ENABLE        0x01u
#define VIELO_CTRL_BAND_OVERRIDE 0x02u
#define VIELO_CTRL_DCC_OVERRIDE  0x04u
#define VIELO_CTRL_RESTART       0x08u

/* STATUS fields (write VIELO_STATUS_LOL_SEEN to clear it) */
#define VIELO_STATUS_LOCK     0x01u
#define VIELO_STATUS_READY    0x02u
#define VIELO_STATUS_LOL      0x04u
#define VIELO_STATUS_ERROR    0x08u
#define VIELO_STATUS_LOL_SEEN 0x10u
#define VIELO_STATUS_VHI      0x20u
#define VIELO_STATUS_VLO      0x40u

/* ERROR causes, set while the sequencer is in its error state */
#define VIELO_ERROR_REACH   0x01u /* no band within the accepted counts */
#define VIELO_ERROR_STOPPED 0x02u /* a count never completed: fb stopped */
#define VIELO_ERROR_LOST    0x04u /* lock lost twice without ready */

/* STATE values of the sequencer */
#define VIELO_STATE_OFF       0u
#define VIELO_STATE_BIAS      1u
#define VIELO_STATE_SEARCH    2u
#define VIELO_STATE_LOCK_WAIT 3u
#define VIELO_STATE_TRIM      4u
#define VIELO_STATE_READY     5u
#define VIELO_STATE_ERROR     6u

/*
 * Pump-code table: entry {icp_i[7:4], icp_p[3:0]} of index 4 * (ratio - 10) + band[4:3], read at
 * VIELO_TABLE + index. The entries are constant; VIELO_OVR_CODES and VIELO_OVR_INDEX (index in
 * bits 5:0, VIELO_OVR_VALID in bit 7) replace one of them.
 */
#define VIELO_RATIO_MIN 10u
#define VIELO_RATIO_MAX 20u
#define VIELO_TABLE_ENTRIES 44u
#define VIELO_OVR_VALID 0x80u

/* polling */
#define VIELO_POLL_CYCLES  16u
#define VIELO_POLL_LIMIT   256u
#define VIELO_SETTLE_CYCLES 4u

typedef enum vielo_status {
  VIELO_OK = 0,
  VIELO_BAD_ARGUMENT = 1,
  VIELO_NULL_HOOK = 2,
  VIELO_BUS_ERROR = 3,
  VIELO_TIMEOUT = 4,
  VIELO_CALIBRATION_FAILED = 5,
  VIELO_LOST_LOCK = 6,
  VIELO_NOT_LOCKED = 7
} vielo_status;

/*
 * The caller's hooks. Each returns 0 on success and anything else on a bus fault, which the
 * library reports as VIELO_BUS_ERROR without touching the bus again. A write must have reached
 * its register when the hook returns, and wait must let the given number of reference cycles
 * (20 ns each) pass. The library keeps no state beyond the device, and a device must not be
 * used from two threads at once.
 */
typedef struct vielo_device {
  int (*read)(void *user, uint8_t address, uint8_t *data);
  int (*write)(void *user, uint8_t address, uint8_t data);
  int (*wait)(void *user, uint32_t reference_cycles);
  void *user;
  uint8_t error; /* ERROR as read at the last VIELO_CALIBRATION_FAILED, 0 before any */
} vielo_device;

/*
 * Every call checks its arguments before it touches the bus. A null device or a divide ratio
 * outside 10...20 returns VIELO_BAD_ARGUMENT, a null hook VIELO_NULL_HOOK, and in both cases
 * nothing is read or written. Output pointers may be null, and an output is written only when
 * the step that yields it has succeeded.
 *
 * Waits are counted in polls, each VIELO_POLL_CYCLES reference cycles apart, and a wait that
 * takes more than VIELO_POLL_LIMIT polls returns VIELO_TIMEOUT.
 *
 * The calls that wait (bring-up, ratio, band search and duty trim) switch the IP off by writing
 * 0 to CTRL before they return VIELO_CALIBRATION_FAILED or VIELO_TIMEOUT. Calibration failed
 * means that the logic stopped in its error state: no band within the accepted counts, a count
 * that never completed, or lock lost twice without ready; the device's error field keeps the
 * causes that ERROR gave. A time-out means that the logic reached neither ready nor its error
 * state within the poll limit. The IP is then in its off state: the ring and bias are disabled,
 * pre holds the loop open, lock and ready are low, STATE reads off and the error bit is
 * cleared. NDIV keeps the ratio that failed, and the band and duty registers and the override
 * entry are left as they were. If that last write fails too, the call returns VIELO_BUS_ERROR
 * instead.
 */

/* Fill a device from its hooks, with no error recorded. */
vielo_status vielo_init(vielo_device *device,
                        int (*read)(void *user, uint8_t address, uint8_t *data),
                        int (*write)(void *user, uint8_t address, uint8_t data),
                        int (*wait)(void *user, uint32_t reference_cycles),
                        void *user);

/*
 * The whole sequence from any state: switch off, program the ratio, enable, then wait for band
 * search, lock and duty trim. Returns VIELO_OK once the IP is locked and ready, with the band
 * and duty codes that it applies.
 */
vielo_status vielo_bring_up(vielo_device *device, unsigned ratio, uint8_t *band, uint8_t *dcc);

/*
 * Program the divide ratio. An IP that is off only stores it for the next enable. An IP that
 * runs opens its loop, searches the band again at the new ratio and relocks, and the call
 * returns once it is ready.
 */
vielo_status vielo_set_divide_ratio(vielo_device *device, unsigned ratio);

/*
 * Search the band: enable an IP that is off, or restart one that runs, with the band override
 * cleared. Returns once the search has ended, with the band chosen. Lock and duty trim follow
 * in the logic without further calls.
 */
vielo_status vielo_band_search(vielo_device *device, uint8_t *band);

/*
 * Trim the duty cycle, with the duty override cleared. While the IP is on its way to lock, this
 * waits for the trim that the logic runs after lock. An IP that is ready is trimmed again in
 * its present band, which opens the loop briefly and relocks it first.
 * Returns VIELO_NOT_LOCKED when the IP is off.
 */
vielo_status vielo_duty_trim(vielo_device *device, uint8_t *dcc);

/*
 * Read STATUS (the raw byte goes to status). Returns VIELO_CALIBRATION_FAILED when the error bit
 * is set (ERROR goes to the device's error field), VIELO_LOST_LOCK when a loss of lock was
 * recorded (the record is cleared, so each loss is reported once), VIELO_NOT_LOCKED while the IP
 * is off, searching or acquiring, and VIELO_OK when it is locked.
 */
vielo_status vielo_read_status(vielo_device *device, uint8_t *status);

/* A short name of a status code, for logs ("unknown status" for a value outside the enum). */
const char *vielo_status_name(vielo_status status);

#ifdef __cplusplus
}
#endif

#endif
