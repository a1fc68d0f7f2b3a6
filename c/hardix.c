/* ------------------------------------------------------------------
 * hardix.c  Training library of the Hardix data slice
 * ------------------------------------------------------------------ */
#include "hardix.h"

#include <stddef.h>
#include <string.h>

#define FIELD(value, name) \
    (((value) >> HARDIX_##name##_SHIFT) & ((1u << HARDIX_##name##_WIDTH) - 1u))
#define PLACE(value, name) \
    (((uint32_t)(value) & ((1u << HARDIX_##name##_WIDTH) - 1u)) << HARDIX_##name##_SHIFT)
#define MASK(name) PLACE(0xFFFFFFFFu, name)

/* ------------------------------------------------------------------
 * Register access
 * ------------------------------------------------------------------ */
/* Every failed access lands here: the slice is put in reset so that
 * no half-trained code stays on its outputs. */
static int fail_access(struct hardix_link *link)
{
    link->trained = 0;
    hardix_hold_reset(link);
    return HARDIX_ACCESS_FAILED;
}

static int read_register(const struct hardix_port *port, uint32_t address, uint32_t *value)
{
    *value = 0;
    return port->access(port->context, address, value, 0) == 0 ? HARDIX_OK : HARDIX_ACCESS_FAILED;
}

static int write_register(const struct hardix_port *port, uint32_t address, uint32_t value)
{
    return port->access(port->context, address, &value, 1) == 0 ? HARDIX_OK : HARDIX_ACCESS_FAILED;
}

/* ------------------------------------------------------------------
 * Settings
 * ------------------------------------------------------------------ */
void hardix_defaults(struct hardix_settings *settings)
{
    memset(settings, 0, sizeof *settings);
    settings->ack_limit             = 3000;
    settings->margin_codes          = 8;
    settings->phase_limit[0]        = 128;
    settings->phase_limit[1]        = 512;
    settings->phase_limit[2]        = 1024;
    settings->phase_limit[3]        = 64;
    settings->phase_limit[4]        = 128;
    settings->phase_limit[5]        = 256;
    settings->vref_middle           = 16;
    settings->swap                  = 0;
    settings->dbi                   = 0;
    settings->poll_limit            = HARDIX_POLL_LIMIT_DEFAULT;
    settings->retrain_supply_mv     = HARDIX_RETRAIN_SUPPLY_MV;
    settings->retrain_temperature_c = HARDIX_RETRAIN_TEMPERATURE_C;
}

static int settings_valid(const struct hardix_settings *settings)
{
    int phase;

    if (settings->margin_codes > 127 || settings->vref_middle > 31 || settings->swap > 3 ||
        settings->dbi > 1 || settings->poll_limit == 0 ||
        settings->retrain_supply_mv < 0 || settings->retrain_temperature_c < 0)
        return 0;
    for (phase = 0; phase < 6; phase++)
        if (settings->phase_limit[phase] > 0xFFF)
            return 0;
    return 1;
}

/* Releases reset, checks the identity and writes the settings */
static int bring_up(struct hardix_link *link)
{
    const struct hardix_settings *settings = &link->settings;
    const struct hardix_port *slice = &link->slice;
    uint32_t identity;
    uint32_t limits[3];
    int i;

    if (link->slice.reset(link->slice.context, 0) != 0)
        return fail_access(link);
    link->in_reset = 0;

    if (read_register(slice, HARDIX_REG_ID, &identity) != HARDIX_OK)
        return fail_access(link);
    if (identity != HARDIX_IDENTITY) {
        hardix_hold_reset(link);
        return HARDIX_WRONG_IDENTITY;
    }

    for (i = 0; i < 3; i++)
        limits[i] = ((uint32_t)settings->phase_limit[2 * i + 1] << 16) | settings->phase_limit[2 * i];
    if (write_register(slice, HARDIX_REG_ACK_LIMIT, PLACE(settings->ack_limit, ACK_LIMIT_WORDS)) ||
        write_register(slice, HARDIX_REG_MARGIN, PLACE(settings->margin_codes, MARGIN_CODES)) ||
        write_register(slice, HARDIX_REG_PHASE_LIMIT0, limits[0]) ||
        write_register(slice, HARDIX_REG_PHASE_LIMIT1, limits[1]) ||
        write_register(slice, HARDIX_REG_PHASE_LIMIT2, limits[2]) ||
        write_register(slice, HARDIX_REG_CONFIG,
                       PLACE(settings->swap & 1u, CONFIG_SWAP0) |
                       PLACE(settings->swap >> 1, CONFIG_SWAP1) |
                       PLACE(settings->dbi, CONFIG_DBI) |
                       PLACE(settings->vref_middle, CONFIG_VREF_MIDDLE)))
        return fail_access(link);
    return HARDIX_OK;
}

int hardix_hold_reset(struct hardix_link *link)
{
    link->trained = 0;
    link->in_reset = 1;
    return link->slice.reset(link->slice.context, 1) == 0 ? HARDIX_OK : HARDIX_ACCESS_FAILED;
}

int hardix_open(struct hardix_link *link, const struct hardix_port *slice,
                const struct hardix_port *far, const struct hardix_settings *settings)
{
    if (link == NULL || slice == NULL || far == NULL || slice->access == NULL ||
        slice->reset == NULL || far->access == NULL)
        return HARDIX_BAD_ARGUMENT;

    memset(link, 0, sizeof *link);
    link->slice = *slice;
    link->far = *far;
    if (settings != NULL)
        link->settings = *settings;
    else
        hardix_defaults(&link->settings);
    if (!settings_valid(&link->settings))
        return HARDIX_BAD_ARGUMENT;

    return hardix_hold_reset(link);
}

/* ------------------------------------------------------------------
 * Far-end requests
 * ------------------------------------------------------------------ */
/* The far die's transmitter pattern is changed in its own CONFIG, and
 * every other field of that register is kept. */
static int set_far_pattern(struct hardix_link *link, uint32_t pattern)
{
    uint32_t config;

    if (read_register(&link->far, HARDIX_REG_CONFIG, &config) != HARDIX_OK)
        return HARDIX_ACCESS_FAILED;
    config = (config & ~MASK(CONFIG_TX_PATTERN)) | PLACE(pattern, CONFIG_TX_PATTERN);
    return write_register(&link->far, HARDIX_REG_CONFIG, config);
}

static int serve_request(struct hardix_link *link)
{
    uint32_t request;

    if (read_register(&link->slice, HARDIX_REG_REQUEST, &request) != HARDIX_OK)
        return HARDIX_ACCESS_FAILED;
    if (set_far_pattern(link, FIELD(request, REQUEST_PATTERN)) != HARDIX_OK)
        return HARDIX_ACCESS_FAILED;
    return write_register(&link->slice, HARDIX_REG_ACK, 1u);
}

/* ------------------------------------------------------------------
 * Results
 * ------------------------------------------------------------------ */
static int status_of_flags(const uint8_t flags[2])
{
    static const int codes[7] = {
        HARDIX_OUT_OF_TRIM_RANGE, HARDIX_NO_EYE, HARDIX_NO_VREF_RANGE, HARDIX_STROBE_LOST,
        HARDIX_ALIGNMENT_FAILED, HARDIX_FAR_END_NO_ACK, HARDIX_TIMEOUT
    };
    int bit;

    for (bit = 0; bit < 7; bit++)
        if (((flags[0] | flags[1]) >> bit) & 1u)
            return codes[bit];
    return HARDIX_OK;
}

static int read_results(struct hardix_link *link, uint32_t status, struct hardix_result *result)
{
    const struct hardix_port *slice = &link->slice;
    uint32_t value, config;
    int byte, group, k;

    result->failed      = (uint8_t)FIELD(status, STATUS_FAILED);
    result->margin_fail = (uint8_t)FIELD(status, STATUS_MARGIN_FAIL);
    result->phase       = (uint8_t)FIELD(status, STATUS_PHASE);

    if (read_register(slice, HARDIX_REG_FLAGS, &value) != HARDIX_OK)
        return HARDIX_ACCESS_FAILED;
    result->flags[0] = (uint8_t)FIELD(value, FLAGS_BYTE0);
    result->flags[1] = (uint8_t)FIELD(value, FLAGS_BYTE1);

    if (read_register(slice, HARDIX_REG_CONFIG, &config) != HARDIX_OK)
        return HARDIX_ACCESS_FAILED;
    result->swap[0] = (uint8_t)FIELD(config, CONFIG_SWAP0);
    result->swap[1] = (uint8_t)FIELD(config, CONFIG_SWAP1);

    for (byte = 0; byte < 2; byte++) {
        if (read_register(slice, byte ? HARDIX_REG_BYTE1 : HARDIX_REG_BYTE0, &value) != HARDIX_OK)
            return HARDIX_ACCESS_FAILED;
        result->strobe[byte]   = (uint8_t)FIELD(value, BYTE_STROBE_CODE);
        result->vref[byte]     = (uint8_t)FIELD(value, BYTE_LADDER_CODE);
        result->rotation[byte] = (uint8_t)FIELD(value, BYTE_WORD_ROTATION);
        if (read_register(slice, byte ? HARDIX_REG_RANGE1 : HARDIX_REG_RANGE0,
                          &result->range_mask[byte]) != HARDIX_OK)
            return HARDIX_ACCESS_FAILED;
    }

    /* trim code n = 18 x byte + 2 x wire + half, four to a register */
    for (group = 0; group < 9; group++) {
        if (read_register(slice, HARDIX_REG_TRIM0 + 4u * (uint32_t)group, &value) != HARDIX_OK)
            return HARDIX_ACCESS_FAILED;
        for (k = 0; k < 4; k++) {
            int code = 4 * group + k;
            result->trim[code / 18][(code % 18) / 2][code % 2] = (uint8_t)((value >> (8 * k)) & 0x3Fu);
        }
    }

    if (read_register(slice, HARDIX_REG_CYCLES, &value) != HARDIX_OK)
        return HARDIX_ACCESS_FAILED;
    result->cycles = FIELD(value, CYCLES_COUNT);
    if (read_register(slice, HARDIX_REG_REQUESTS, &value) != HARDIX_OK)
        return HARDIX_ACCESS_FAILED;
    result->requests = FIELD(value, REQUESTS_COUNT);
    return HARDIX_OK;
}

/* ------------------------------------------------------------------
 * One sequence, training or margin check
 * ------------------------------------------------------------------ */
static int run_sequence(struct hardix_link *link, uint32_t control, struct hardix_result *result)
{
    uint32_t status = 0;
    int started = 0;
    int outcome;

    memset(result, 0, sizeof *result);
    if (write_register(&link->slice, HARDIX_REG_CONTROL, control) != HARDIX_OK)
        return fail_access(link);

    /* Follow the phases and serve the far-end requests. Done counts only
     * after busy was seen, because the first reads may still show the
     * previous run. */
    for (;;) {
        if (result->polls == link->settings.poll_limit) {
            hardix_hold_reset(link);
            return HARDIX_POLL_LIMIT;
        }
        if (read_register(&link->slice, HARDIX_REG_STATUS, &status) != HARDIX_OK)
            return fail_access(link);
        result->polls++;

        if (FIELD(status, STATUS_BUSY)) {
            started = 1;
            result->phases_seen |= (uint8_t)(1u << FIELD(status, STATUS_PHASE));
        }
        if (FIELD(status, STATUS_PENDING)) {
            if (serve_request(link) != HARDIX_OK)
                return fail_access(link);
            result->requests_served++;
        } else if (started && FIELD(status, STATUS_DONE) && !FIELD(status, STATUS_BUSY)) {
            break;
        } else if (!started && result->polls >= HARDIX_START_POLLS) {
            hardix_hold_reset(link);
            return HARDIX_NOT_STARTED;
        }
    }

    if (read_results(link, status, result) != HARDIX_OK)
        return fail_access(link);

    /* the far die goes back to traffic */
    if (set_far_pattern(link, HARDIX_PATTERN_DATA) != HARDIX_OK)
        return fail_access(link);

    outcome = status_of_flags(result->flags);
    if (outcome == HARDIX_OK && result->failed)
        outcome = HARDIX_TIMEOUT;
    return outcome;
}

/* ------------------------------------------------------------------
 * Calls
 * ------------------------------------------------------------------ */
int hardix_train(struct hardix_link *link, int supply_mv, int temperature_c,
                 struct hardix_result *result)
{
    int status;

    if (link == NULL || result == NULL)
        return HARDIX_BAD_ARGUMENT;
    memset(result, 0, sizeof *result);
    link->trained = 0;

    if (link->in_reset) {
        status = bring_up(link);
        if (status != HARDIX_OK) {
            result->status = status;
            return status;
        }
    }

    status = run_sequence(link, PLACE(1u, CONTROL_START), result);
    if (status == HARDIX_OK) {
        link->trained = 1;
        link->supply_mv = supply_mv;
        link->temperature_c = temperature_c;
    }
    result->status = status;
    return status;
}

int hardix_margin_check(struct hardix_link *link, struct hardix_result *result)
{
    int status;

    if (link == NULL || result == NULL)
        return HARDIX_BAD_ARGUMENT;
    memset(result, 0, sizeof *result);
    if (!link->trained || link->in_reset) {
        result->status = HARDIX_NOT_TRAINED;
        return HARDIX_NOT_TRAINED;
    }

    status = run_sequence(link, PLACE(1u, CONTROL_MARGIN), result);
    if (status == HARDIX_OK && result->margin_fail)
        status = HARDIX_MARGIN_FAIL;
    else if (status != HARDIX_OK)
        link->trained = 0;
    result->status = status;
    return status;
}

static int step_beyond(int now, int then, int limit)
{
    int step = now > then ? now - then : then - now;
    return step > limit;
}

int hardix_retrain_due(const struct hardix_link *link, int supply_mv, int temperature_c)
{
    if (link == NULL || !link->trained)
        return 1;
    return step_beyond(supply_mv, link->supply_mv, link->settings.retrain_supply_mv) ||
           step_beyond(temperature_c, link->temperature_c, link->settings.retrain_temperature_c);
}

/* A step beyond the model's retraining steps retrains at once. Within
 * them, the margin check decides. */
int hardix_retrain(struct hardix_link *link, int supply_mv, int temperature_c,
                   struct hardix_result *result)
{
    int status;

    if (link == NULL || result == NULL)
        return HARDIX_BAD_ARGUMENT;

    if (!hardix_retrain_due(link, supply_mv, temperature_c)) {
        status = hardix_margin_check(link, result);
        if (status != HARDIX_MARGIN_FAIL)
            return status;
    }

    status = hardix_train(link, supply_mv, temperature_c, result);
    result->retrained = 1;
    return status;
}

const char *hardix_status_name(int status)
{
    static const char *const names[] = {
        "ok", "out_of_trim_range", "no_eye", "no_vref_range", "strobe_lost",
        "alignment_failed", "far_end_no_ack", "timeout", "margin_fail", "access_failed",
        "poll_limit", "not_started", "wrong_identity", "not_trained", "bad_argument"
    };

    if (status < 0 || status >= (int)(sizeof names / sizeof names[0]))
        return "unknown";
    return names[status];
}
